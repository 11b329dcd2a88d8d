# Helpers for tests: run commands, read result files, damage copies of cells.

# run a command; returns {exitcode output}
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $code $out]
}
proc readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc writefile {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }

proc expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }

# the first line of a gate's result file, or an error naming it
proc result_line {path} {
    if {![file exists $path]} { error "$path: missing (the gate did not run or failed to report)" }
    return [lindex [split [readfile $path] \n] 0]
}

proc magic_script {script log args} {
    global env root
    foreach {k v} $args { set env($k) $v }
    set r [run {*}[magic_cmd] $script]
    writefile $log [lindex $r 1]
    foreach {k v} $args { unset env($k) }
    return $r
}

# Copy build/<cell>/<cell>.mag to build/<new>/<new>.mag, passing the text
# through a damage command prefix (called with the text, returns new text),
# and write build/<new>/<new>.gds from it.
proc damaged_copy {cell new damage} {
    global root
    set txt [readfile $root/build/$cell/$cell.mag]
    set out [{*}$damage $txt]
    if {$out eq $txt} { error "damage of $cell left the layout unchanged" }
    file delete -force $root/build/$new
    writefile $root/build/$new/$new.mag $out
    # and its GDS, as the build writes a cell's (the DRC gate's composite reads it)
    lassign [magic_script $root/nodelint/checks/mag2gds.tcl $root/build/$new/mag2gds.log \
                 NL_MAG $root/build/$new/$new.mag NL_GDS $root/build/$new/$new.gds] code log
    if {$code || ![file exists $root/build/$new/$new.gds]} { error "damaged copy $new: Magic wrote no GDS: [lindex [split [string trim $log] \n] end]" }
    return $root/build/$new/$new.mag
}

# add "<< layer >> rect ..." (coordinates in the file's units) to a .mag text
proc mag_add_rect {layer x1 y1 x2 y2 txt} {
    set unit [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}]
    set r [format "rect %d %d %d %d" [expr {round($x1/$unit)}] [expr {round($y1/$unit)}] \
               [expr {round($x2/$unit)}] [expr {round($y2/$unit)}]]
    if {[regexp "<< $layer >>\n" $txt]} {
        regsub "<< $layer >>\n" $txt "<< $layer >>\n$r\n" txt
    } else {
        regsub {<< labels >>} $txt "<< $layer >>\n$r\n<< labels >>" txt
    }
    return $txt
}
