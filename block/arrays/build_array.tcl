# Build one array of block/arrays/spec.tcl in Magic: place the cells (rows
# mirrored), wire the pins (li1 -> met1 -> met2 column lines / met3 row lines),
# label the ports, write build/<name>/<name>.mag and .gds, run drc(full).
#   NL_ARRAY=<name> magic -dnull -noconsole -rcfile ... block/arrays/build_array.tcl
# Prints "MAGIC_DRC <name> <n>" (n = error boxes, 0 = clean).
# Test hooks: NL_ARRAY_OUT writes elsewhere than build/<name>; NL_ARRAY_EXTRA,
# a list of {layer x1 y1 x2 y2} (um), paints extra shapes before the checks
# (the damaged inputs of tests/array.test.tcl).
set root [file normalize [file dirname [info script]]/../..]
source $root/tech/tech.tcl
source $root/block/arrays/spec.tcl
set name $env(NL_ARRAY)
if {[catch {arr::spec $name} sp]} { puts stderr "build_array: $sp"; quit -noprompt; exit 2 }
set out [expr {[info exists env(NL_ARRAY_OUT)] ? $env(NL_ARRAY_OUT) : "$root/build/$name"}]
file mkdir $out
set H $tpl::height

# --- cell views: width (FIXED_BBOX) and pin label centres (um) -------------
proc magview {c} {
    global root
    set p $root/build/$c/$c.mag
    if {![file exists $p]} { error "$p: missing (build the cell first)" }
    set f [open $p]; set txt [read $f]; close $f
    set u [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}]
    regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $txt -> x1 y1 x2 y2
    set w [expr {($x2-$x1)*$u}]
    set pins [dict create]
    foreach {- x1 y1 x2 y2 nm} [regexp -all -inline -line {^rlabel locali (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $txt] {
        dict set pins $nm [list [expr {($x1+$x2)*$u/2.0}] [expr {($y1+$y2)*$u/2.0}]]
    }
    return [list $w $pins]
}
proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

set cells [list tap]
foreach row [dict get $sp tile] { lappend cells [lindex $row 0] }
set cells [concat $cells [dict get $sp tail]]
if {[lsearch $cells rom] >= 0} { lappend cells rom_b0_1 rom_b1_1 }
set views [dict create]
if {[catch {
    foreach c [lsort -unique $cells] {
        if {$c eq "rom"} continue
        dict set views $c [magview $c]
        load $root/build/$c/$c.mag
    }
} err]} { puts stderr "build_array: $err"; quit -noprompt; exit 2 }

cellname create $name
load $name
edit
box values 0 0 0 0

# --- placement ----------------------------------------------------------------
# inst list: {cell x row} ; pins resolved to absolute coordinates later
set insts {}
set ports {}   ;# name -> {layer x1 y1 x2 y2}
set rowpins [dict create]  ;# net -> list of {x y} (row met3 nets)
set colx [dict create]     ;# net -> x of its met2 line
set tapw [lindex [dict get $views tap] 0]
set xmax 0
for {set rr 0} {$rr < $arr::nrow} {incr rr} {
    set x 0.0
    set row [list [list tap $x]]
    set x [expr {$x + $tapw}]
    for {set cc 0} {$cc < $arr::ncol} {incr cc} {
        set x0 $x
        foreach ent [dict get $sp tile] {
            set c [arr::tile_cell $name $ent $rr $cc]
            lappend row [list $c [expr {$x0 + [lindex $ent 1]}] $cc]
            set x [expr {max($x, $x0 + [lindex $ent 1] + [lindex [dict get $views $c] 0])}]
        }
    }
    foreach c [dict get $sp tail] {
        lappend row [list $c $x $arr::ncol]
        set x [expr {$x + [lindex [dict get $views $c] 0]}]
    }
    lappend row [list tap $x]
    set xmax [expr {$x + $tapw}]
    foreach p $row {
        lassign $p c px cc
        set fl [expr {$rr % 2}]
        set py [expr {$fl ? ($rr+1)*$H : $rr*$H}]
        box values 0 0 0 0
        getcell $c [expr {$fl ? "v" : "0"}] child 0 0 parent [format %.3fum $px] [format %.3fum $py]
        if {$c ne "tap"} { lappend insts [list $c $px $rr $cc] }
    }
}
set ytop [expr {$arr::nrow * $H}]

# absolute position of a local point of an instance in row rr
proc absy {rr y} { global H; return [expr {$rr % 2 ? ($rr+1)*$H - $y : $rr*$H + $y}] }

# --- wiring -------------------------------------------------------------------
set hm 0.085     ;# half an mcon
foreach in $insts {
    lassign $in c px rr cc
    set key [arr::pinkey $c]
    set pmap [dict get [dict get $sp pins] $key]
    set pins [lindex [dict get $views $c] 1]
    dict for {pin how} $pmap {
        lassign [dict get $pins $pin] lx ly
        lassign $how kind tmpl a1 a2
        set net [arr::net $tmpl $rr $cc]
        if {[string match @* $a2]} { set ly [string range $a2 1 end] }
        set x [expr {$px + $lx}]; set y [absy $rr $ly]
        switch -- $kind {
            row {
                # mcon, met1, via1, met2 up/down to the line, via2
                set yl [absy $rr $a1]
                sq viali $x $y $hm
                r metal1 [expr {$x-0.16}] [expr {$y-0.145}] [expr {$x+0.16}] [expr {$y+0.145}]
                sq via1 $x $y 0.13
                r metal2 [expr {$x-0.185}] [expr {min($y,$yl)-0.16}] [expr {$x+0.185}] [expr {max($y,$yl)+0.16}]
                sq via2 $x $yl 0.14
                dict lappend rowpins $net [list $x $yl]
            }
            col {
                # mcon, met1 across to the line, via1 under the met2 line
                set xl [expr {$px + $a1}]
                sq viali $x $y $hm
                r metal1 [expr {min($x,$xl)-0.16}] [expr {$y-0.145}] [expr {max($x,$xl)+0.16}] [expr {$y+0.145}]
                sq via1 $xl $y 0.13
                r metal2 [expr {$xl-0.13}] [expr {$y-0.16}] [expr {$xl+0.13}] [expr {$y+0.16}]
                if {[dict exists $colx $net] && abs([dict get $colx $net] - $xl) > 1e-6} {
                    error "build_array: column net $net at two x ([dict get $colx $net], $xl)"
                }
                dict set colx $net $xl
            }
            local {}
        }
    }
}
# jumpers: two pins of one tile joined on met1 (same row, same height)
foreach j [dict get $sp jumpers] {
    lassign $j ca pa cb pb
    foreach in $insts {
        lassign $in c px rr cc
        if {$c ne $ca} continue
        set pins [lindex [dict get $views $ca] 1]
        lassign [dict get $pins $pa] ax ay
        foreach in2 $insts {
            lassign $in2 c2 px2 rr2 cc2
            if {$c2 ne $cb || $rr2 != $rr || $cc2 != $cc} continue
            lassign [dict get [lindex [dict get $views $cb] 1] $pb] bx by
            if {abs($ay-$by) > 1e-6} { error "build_array: jumper $pa-$pb not at one height" }
            set xa [expr {$px+$ax}]; set xb [expr {$px2+$bx}]; set y [absy $rr $ay]
            sq viali $xa $y $hm; sq viali $xb $y $hm
            r metal1 [expr {$xa-0.145}] [expr {$y-0.115}] [expr {$xb+0.145}] [expr {$y+0.115}]
        }
    }
}
# met3 row lines between their pins, 0.40 wide; the port label at the left end
dict for {net pts} $rowpins {
    set xs [lmap p $pts {lindex $p 0}]
    set y [lindex $pts 0 1]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.30}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.30, $x1 + 1.0)}]
    r metal3 $x1 [expr {$y-0.20}] $x2 [expr {$y+0.20}]
    dict set ports $net [list metal3 $x1 [expr {$y-0.20}] [expr {$x1+0.40}] [expr {$y+0.20}]]
}
# met2 column lines over the whole height, 0.20 wide; the port label on top
dict for {net x} $colx {
    r metal2 [expr {$x-0.10}] 0 [expr {$x+0.10}] $ytop
    dict set ports $net [list metal2 [expr {$x-0.10}] [expr {$ytop-0.40}] [expr {$x+0.10}] $ytop]
}
# power straps over the left taps: VGND at x 0.40, VPWR at x 0.98, via1 on
# every rail (VGND on even multiples of H, VPWR on odd)
foreach {pn xs k0} {VGND 0.40 0 VPWR 0.98 1} {
    r metal2 [expr {$xs-0.15}] -0.20 [expr {$xs+0.15}] [expr {$ytop+0.20}]
    for {set k $k0} {$k <= $arr::nrow} {incr k 2} { sq via1 $xs [expr {$k*$H}] 0.13 }
    dict set ports $pn [list metal2 [expr {$xs-0.15}] [expr {$ytop/2.0-0.2}] [expr {$xs+0.15}] [expr {$ytop/2.0+0.2}]]
}
set i 0
foreach pn [lsort [dict keys $ports]] {
    lassign [dict get $ports $pn] layer x1 y1 x2 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $pn c $layer
    port $pn make [incr i]
}
if {[info exists env(NL_ARRAY_EXTRA)]} {
    foreach e $env(NL_ARRAY_EXTRA) { r {*}$e }
}
property FIXED_BBOX "0 0 [expr {round($xmax/0.005)}] [expr {round($ytop/0.005)}]"
select top cell
cd $out
gds write $name.gds
save $name
drc style drc(full)
drc check
drc catchup
set n 0
set f [open $out/$name.magic_drc.txt w]
foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    foreach b $boxes { puts $f "$why :: $b" }
}
close $f
puts "MAGIC_DRC $name $n"
puts "ARRAY_SIZE $name [format %.3f $xmax] [format %.3f $ytop]"
quit -noprompt
