# nodelint rule table: the one place where design-rule numbers live.
#
# Each row: layer, what (width|space), kit rule id, kit minimum (um), margin (um), why.
# The drawn minimum that generators must keep and that the margins check enforces
# is kit minimum + margin.  Kit figures are from the SkyWater sky130 periphery rules
# (the same figures the sky130A Magic tech file and sky130A_mr.drc use).
#
# Generators and checks read numbers only through the procs below.

namespace eval rules {
    variable table {
        {diff  width difftap.1 0.15 0.05 "S/D and tap stubs sit 0.05 above the minimum so a one-grid (5 nm) edge move or OPC bias cannot reach the rule"}
        {diff  space difftap.3 0.27 0.03 "0.30 between diffusions keeps a tap 0.46 wide abutting a core cell legal with a 0.005 grid step to spare"}
        {poly  width poly.1a   0.15 0.00 "gate length is the model bin L=0.15; a width margin would change every device, so none is taken"}
        {poly  space poly.2    0.21 0.04 "0.25: poly pads next to gates are the commonest near-miss in field libraries (skywater-pdk #261/#293)"}
        {li1   width li.1      0.17 0.00 "li1 over a 0.17 licon or mcon is exactly 0.17; contacts fix the width, so none is taken"}
        {li1   space li.3      0.17 0.03 "0.20: li1 is the pin layer; the router lands vias beside our wires, so spacing carries the margin"}
        {met1  width m1.1      0.14 0.03 "0.17: met1 carries rails and straps; a margin on width guards against electromigration-driven widening edits"}
        {met1  space m1.2      0.14 0.03 "0.17: met1 spacing is where abutted rails and router wires meet"}
    }

    # Kit rules the generators need that are not margin-checked (enclosures and
    # contact geometry). These are the kit values, unchanged.
    variable kit {
        licon.size      0.17
        licon.space     0.17
        licon.poly.diff 0.19
        mcon.size       0.17
        nwell.pdiff     0.18
        nwell.ndiff     0.34
        implant.diff    0.125
        poly.endcap     0.13
        npc.licon       0.10
        mcon.space      0.19
        li1.mcon.enc    0.00
        met1.mcon.enc   0.03
        met1.mcon.enc1  0.06
        nfet.wmin       0.42
        contacts.min    2
        pin.access.min  2
    }
    # mcon.space ct.2; li1.mcon.enc ct.4 (li1 covers the mcon); met1.mcon.enc m1.4
    # and met1.mcon.enc1 m1.5 (two adjacent sides): the via a router drops on an
    # li1 pin, used by the pin-access check.  nfet.wmin: the statement of work's
    # 0.42 um, held even under areaid.standardc.  contacts.min and pin.access.min:
    # nodelint's invariants (two contacts per node, two access points per pin).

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
}
