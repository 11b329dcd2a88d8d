# nodelint rule table: the one place where design rules live.
#
# Each row: layer, what (width|space), the kit rule as Magic's sky130A ruleset
# names it, the nodelint id, margin (um), why.  The kit minimum is read from
# Magic's ruleset ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech) at load time,
# never typed here; the drawn minimum that generators keep and that the margins
# check enforces is kit minimum + margin.
#
# Generators, checks and the router's rules read numbers only through the procs
# below (rules::kitmin, rules::margin, rules::drawn, rules::kit).
source [file join [file dirname [file normalize [info script]]] magic_rules.tcl]

namespace eval rules {
    #   layer what   magic rule / keyword  nodelint id  margin  why
    variable spec {
        {diff  width {width diff/tap.1}      difftap.1 0.05 "S/D and tap stubs sit 0.05 above the minimum so a one-grid (5 nm) edge move or OPC bias cannot reach the rule"}
        {diff  space {spacing diff/tap.3}    difftap.3 0.03 "0.30 between diffusions keeps a tap 0.46 wide abutting a core cell legal with a 0.005 grid step to spare"}
        {poly  width {width poly.1a}         poly.1a   0.00 "gate length is the model bin L=0.15; a width margin would change every device, so none is taken"}
        {poly  space {spacing poly.2}        poly.2    0.04 "0.25: poly pads next to gates are the commonest near-miss in field libraries (skywater-pdk #261/#293)"}
        {li1   width {width li.1}            li.1      0.00 "li1 over a 0.17 licon or mcon is exactly 0.17; contacts fix the width, so none is taken"}
        {li1   space {spacing li.3}          li.3      0.03 "0.20: li1 is the pin layer; the router lands vias beside our wires, so spacing carries the margin"}
        {met1  width {width met1.1}          m1.1      0.03 "0.17: met1 carries rails and straps; a margin on width guards against electromigration-driven widening edits"}
        {met1  space {spacing met1.2}        m1.2      0.03 "0.17: met1 spacing is where abutted rails and router wires meet"}
    }

    # Kit values the generators and checks need that are not margin-checked
    # (enclosures, contact geometry): name -> {source why}.  source is
    #   {KEYWORD ID ?MSGGLOB?}  a statement of Magic's drc section citing (ID)
    #   {cif LAYER SOURCE}      the grow of Magic's GDS output layer from SOURCE
    #   {cifreach STYLE LAYER}  the total grow of a layer of Magic's CIF style STYLE
    #   {value V}               not a distance in Magic's ruleset (see why)
    variable kitspec {
        licon.size      {{width licon.1}                    "licon square"}
        licon.space     {{spacing licon.2}                  "licon to licon"}
        licon.poly.diff {{spacing licon.14}                 "poly licon to diffusion"}
        licon.gate      {{spacing licon.11 {Diffusion contact to gate*}} "diffusion licon to gate"}
        licon.diff.enc  {{surround licon.5a}                "diffusion enclosure of its licon"}
        licon.poly.enc  {{surround licon.8}                 "poly enclosure of its licon"}
        li1.licon.enc1  {{surround li.5}                    "li1 enclosure of a licon, two opposite sides"}
        mcon.size       {{width mcon.1}                     "mcon square"}
        mcon.space      {{spacing mcon.2}                   "mcon to mcon"}
        nwell.width     {{width nwell.1}                    "nwell width"}
        nwell.space     {{spacing nwell.2a}                 "nwell to nwell"}
        nwell.pdiff     {{surround diff/tap.8}              "nwell enclosure of p-diffusion"}
        nwell.ndiff     {{spacing diff/tap.9}               "n-diffusion to nwell"}
        implant.diff    {{edge4way nsd.5a}                  "implant past diffusion across a butted junction"}
        poly.endcap     {{overhang poly.8}                  "poly past the channel"}
        poly.diff.ext   {{overhang poly.7}                  "diffusion past the gate"}
        npc.licon       {{cif NPC pc}                       "npc around a poly licon (Magic draws NPC as the contact grown by this)"}
        li1.mcon.enc    {{value 0}                          "ct.4: li1 covers the mcon; Magic's mcon contact spans li and m1, so its li enclosure is 0 by construction"}
        met1.mcon.enc   {{surround met1.4}                  "met1 enclosure of an mcon"}
        met1.mcon.enc1  {{surround met1.5}                  "met1 enclosure of an mcon, one direction"}
        lu.tap.reach    {{cifreach drc ptap_reach}          "LU.2/LU.3: every diffusion within this of a tap; the farthest any rule looks (abutment composites keep their groups twice this apart)"}
        nfet.wmin       {{edge4way diff/tap.2 {Transistor width*}} "0.42: the statement of work's minimum, held even under areaid.standardc where the kit allows 0.36"}
        contacts.min    {{value 2}                          "nodelint's invariant: two contacts per node"}
        pin.access.min  {{value 2}                          "nodelint's invariant: two on-grid access points per pin"}
    }

    variable table {}
    variable kit {}
    variable magic_ids {}

    # the table with kit values filled in from Magic's ruleset
    proc load {} {
        variable spec; variable kitspec; variable table; variable kit; variable magic_ids
        set table {}; set kit {}; set magic_ids {}
        foreach r $spec {
            lassign $r layer what src id margin why
            set k [magicrules::value {*}$src]
            lappend table [list $layer $what $id $k $margin $why]
            dict set magic_ids $id [lindex $src 1]
        }
        dict for {name s} $kitspec {
            lassign $s src why
            switch -- [lindex $src 0] {
                value   { set v [lindex $src 1] }
                cif     { set v [magicrules::cif_grow {*}[lrange $src 1 end]] }
                cifreach { set v [magicrules::cif_reach {*}[lrange $src 1 end]] }
                default { set v [magicrules::value {*}$src] }
            }
            dict set kit $name $v
        }
    }

    # kit minimum for (layer, what)
    proc kitmin {layer what} { return [lindex [row $layer $what] 3] }
    # margin for (layer, what)
    proc margin {layer what} { return [lindex [row $layer $what] 4] }
    # drawn minimum = kit minimum + margin
    proc drawn {layer what} {
        set r [row $layer $what]
        return [expr {round(([lindex $r 3] + [lindex $r 4]) * 1000) / 1000.0}]
    }
    proc ruleid {layer what} { return [lindex [row $layer $what] 2] }
    proc kit {name} {
        variable kit
        if {![dict exists $kit $name]} { error "rules: no kit value named '$name'" }
        return [dict get $kit $name]
    }
    proc row {layer what} {
        variable table
        foreach r $table {
            if {[lindex $r 0] eq $layer && [lindex $r 1] eq $what} { return $r }
        }
        error "rules: no rule for $layer $what"
    }
    proc rows {} { variable table; return $table }
    proc layers {} { variable table; return [lsort -unique [lmap r $table { lindex $r 0 }]] }
    proc kitnames {} { variable kit; return [dict keys $kit] }

    load
}
