# The tech folder (tech/): the rule table's kit values read from Magic's
# ruleset, templates as data, the router's tech LEF, the bare-number audit.
# Each reader is proven on a damaged copy of its input.
source $root/tech/tech.tcl
source $root/tech/audit.tcl

namespace eval tt {}
# run a Tcl snippet in a fresh tclsh with PDK_ROOT set; returns {code output}
proc tt::with_pdk {pdk script} {
    set f $::root/build/tech_test/snippet.tcl
    writefile $f $script
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk
    set r [run tclsh $f]
    set ::env(PDK_ROOT) $saved
    return $r
}

test "tech: every kit minimum of the rule table is Magic's sky130A ruleset value for its rule" {
    foreach r [rules::rows] {
        lassign $r layer what id kit
        set src [lindex [lsearch -inline -index 0 -exact [lmap s $rules::spec { list [lindex $s 0].[lindex $s 1] [lindex $s 2] }] $layer.$what] 1]
        expect {[magicrules::value {*}$src] == $kit} "$layer $what: table $kit, Magic [magicrules::value {*}$src]"
    }
    # a ruleset whose diff/tap.1 says 0.16 gives the table 0.16 (the number is read, not typed)
    set pdk $root/build/tech_test/pdk
    file mkdir $pdk/sky130A/libs.tech/magic
    set t [readfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set bad [regsub {\n\t150 "Diffusion width < %d \(diff/tap\.1\)"} $t "\n\t160 \"Diffusion width < %d (diff/tap.1)\""]
    expect {$bad ne $t} "damage of the ruleset did not apply"
    writefile $pdk/sky130A/libs.tech/magic/sky130A.tech $bad
    lassign [tt::with_pdk $pdk "source $root/tech/rules.tcl; puts \[rules::kitmin diff width\]"] code out
    expect {$code == 0 && [string trim $out] eq "0.16"} "table did not follow the ruleset: $out"
    # a ruleset without the rule is an error naming the file
    writefile $pdk/sky130A/libs.tech/magic/sky130A.tech [regsub -all {\(poly\.2\)} $t {(poly.x)}]
    lassign [tt::with_pdk $pdk "source $root/tech/rules.tcl"] code out
    expect {$code != 0 && [string match "*sky130A.tech: no 'spacing' rule citing (poly.2)*" $out]} "missing rule not named: $out"
}

test "tech: templates: both shipped templates load; a missing key, a bad number, a bad side row are errors naming the file" {
    foreach n {nodelint sky130_fd_sc_hd} {
        set t [tech::template_read [tech::template_path $n]]
        expect {[dict get $t name] eq $n} "$n: name [dict get $t name]"
    }
    set good [readfile $root/tech/templates/nodelint.tcl]
    set d $root/build/tech_test
    foreach {what text want} [list \
        "missing key" [regsub -line {^rail_w .*$} $good ""] "missing key rail_w" \
        "bad number" [regsub -line {^height .*$} $good "height 5.4x"] "key height: '5.4x' is not a number" \
        "bad side row" [regsub -line {^    nsdm .*$} $good "    nsdm 0 0 2.50"] "key sides: want rows"] {
        writefile $d/bad.tcl $text
        expect {[catch {tech::template_read $d/bad.tcl} err] && [string match "$d/bad.tcl: $want*" $err]} "$what: '$err'"
    }
    expect {[catch {tech::template_path no_such} err] && [string match "no_such: no such template*" $err]} $err
}

test "tech: the sky130_fd_sc_hd template is what tech/derive_template.py reads off hd's GDS and LEF" {
    set hd $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    lassign [run $::env(PYTHON_EXE) $root/tech/derive_template.py sky130_fd_sc_hd $hd/gds/sky130_fd_sc_hd.gds \
                 $hd/techlef/sky130_fd_sc_hd__nom.tlef $hd/lef/sky130_fd_sc_hd.lef] code out
    expect {$code == 0} "derive failed: $out"
    expect {"$out\n" eq [readfile $root/tech/templates/sky130_fd_sc_hd.tcl]} "committed template differs from the derived one"
    set t [tech::template_read $root/tech/templates/sky130_fd_sc_hd.tcl]
    foreach {k v} {height 2.72 site 0.46 rail_w 0.480 nwell_y 1.305 grid_x0 0.230 grid_py 0.340} {
        expect {[dict get $t $k] == $v} "$k [dict get $t $k], hd's $v"
    }
    expect {[lindex [dict get $t sites] 0] eq "unithd"} "sites [dict get $t sites]"
}

test "tech: the router's tech LEF raises li1/met1 widths and spaces to the table's drawn minimum; a tech LEF without the rule is an error" {
    source $root/tech/route.tcl
    set kit $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
    set d $root/build/tech_test
    route::tech_lef $kit $d/route.tlef
    set t [readfile $d/route.tlef]
    foreach layer {li1 met1} {
        regexp "LAYER $layer\\n(.*?)END $layer" $t -> lbody
        regexp -line {^\s*WIDTH\s+([0-9.]+)\s*;} $lbody -> w
        regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+([0-9.]+)} $lbody -> sp
        expect {$w == [rules::drawn $layer width]} "$layer width $w, table [rules::drawn $layer width]"
        expect {$sp == [rules::drawn $layer space]} "$layer space $sp, table [rules::drawn $layer space]"
    }
    # everything else is the kit's
    expect {[regexp {LAYER met2\n.*?WIDTH 0.14 ;} $t]} "met2 changed"
    writefile $d/bad.tlef [regsub {(LAYER met1\n.*?)SPACINGTABLE.*?;} [readfile $kit] {\1}]
    expect {[catch {route::tech_lef $d/bad.tlef $d/route2.tlef} err] && [string match "*bad.tlef: no space rule for routing layer met1*" $err]} $err
}

test "tech: both OpenROAD blocks take their site, rails and tracks from tech/ (no typed grid)" {
    foreach f {block/rowtest/pnr.tcl block/rf32x16/pnr.tcl} {
        set t [readfile $root/$f]
        expect {![regexp {make_tracks|nodelint_site|-width 0\.96|5\.44|0\.46} $t]} "$f types the grid or site"
        expect {[regexp {pnr_common\.tcl} $t] && [regexp {pnr::route_fill_write} $t]} "$f does not use block/pnr_common.tcl"
    }
}

test "tech: the bare-number audit flags a kit number typed in code, not one in a comment (damaged copy)" {
    set d $root/build/tech_test/audit
    file delete -force $d
    file mkdir $d
    writefile $d/clean.tcl "# a diffusion space of 0.27 in a comment\nset w \[rules::kitmin diff space\]\nset n 3.5\n"
    lassign [audit::counts [audit::scan $d]] kc0 tc0
    expect {$kc0 == 0 && $tc0 == 0} "clean copy: kit $kc0 template $tc0"
    writefile $d/dmg.tcl "set space 0.27 ;# typed\nset h 5.44\n"
    set o [audit::scan $d]
    lassign [audit::counts $o] kc1 tc1
    expect {$kc1 == 1 && $tc1 == 1} "damaged copy: kit $kc1 template $tc1: $o"
    expect {[lsearch -glob $o "*dmg.tcl 1 0.27 kit *difftap.3*"] >= 0} "0.27 not named as difftap.3: $o"
    lassign [run tclsh $root/tech/audit.tcl $d] code out
    expect {$code == 0 && [string trim $out] eq "$d kit 1 template 1"} $out
}
