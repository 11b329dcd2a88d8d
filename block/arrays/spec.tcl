# The three 4x4 arrays of the array-cell family: what sits where and which
# pin goes to which net.  Read by build_array.tcl (Magic: layout) and by
# arrays.tcl (tclsh: the reference netlist from the hand CDLs).
#
# A row is: tap, then the array's tile repeated NCOL times, then tap.  Odd
# rows are mirrored top-bottom (they share rails with the row below), as in
# a real array.  Nets: %r = row index, %c = column index.
#
# Each connection of a tile pin is one of
#   {row   PIN Y}     pin -> met3 line of the row at local height Y
#   {col   PIN DX}    pin -> met2 column line at tile-local x DX
#   {local PIN}       pin stays local (named net, wired by a jumper)
# and jumpers {met1 PIN_A PIN_B} join two pins of a tile on met1.
# The via stack lands at the pin's label (or, with @Y, at track height Y of
# the same vertical track), from li1 up.

namespace eval arr {
    variable nrow 4
    variable ncol 4
    variable specs [dict create]

    # lat_we_1 + rfrd_1: D and RBL per column, WE and RWL per row; Q -> B local.
    dict set specs arr_lat_4x4 {
        tile {{lat_we_1 0} {rfrd_1 4.14}}
        pins {
            lat_we_1 {D {col D%c 1.61} WE {row WE%r 2.89} Q {local Q%r_%c}}
            rfrd_1   {B {local Q%r_%c} RWL {row RWL%r 1.53} RBL {col RBL%c 1.61}}
        }
        jumpers {{lat_we_1 Q rfrd_1 B}}
        tail {}
    }
    # cam_bit_1 x4 and cam_ml_2 at the row end: D, SL, SL_N per column, WE and
    # ML per row; PCH_N one column line for all rows; MATCH per row.
    dict set specs arr_cam_4x4 {
        tile {{cam_bit_1 0}}
        pins {
            cam_bit_1 {D {col D%c 1.61} WE {row WE%r 2.89} SL {col SL%c 3.45 @4.25}
                       SL_N {col SLN%c 4.83 @4.25} ML {row ML%r 1.87}}
            cam_ml_2  {PCH_N {col PCH_N 0.23} ML {row ML%r 1.87} MATCH {row MATCH%r 2.89}}
        }
        jumpers {}
        tail {cam_ml_2}
    }
    # ROM bits: WL per row, BL per column; the bit pattern below.
    dict set specs arr_rom_4x4 {
        tile {{rom 0}}
        pins {
            rom {WL {row WL%r 2.21} BL {col BL%c 1.15}}
        }
        jumpers {}
        tail {}
        bits {{0 1 1 0} {1 0 0 1} {0 0 1 1} {1 1 0 0}}
    }
    proc names {} { variable specs; return [dict keys $specs] }
    proc spec {name} {
        variable specs
        if {![dict exists $specs $name]} { error "arrays: unknown array '$name' (known: [dict keys $specs])" }
        return [dict get $specs $name]
    }
    # the cell of a tile entry at row r, column c
    proc tile_cell {name ent r c} {
        set cell [lindex $ent 0]
        if {$cell eq "rom"} {
            set b [lindex [dict get [spec $name] bits] $r $c]
            return rom_b${b}_1
        }
        return $cell
    }
    proc pinkey {cell} { return [expr {[string match rom_b*_1 $cell] ? "rom" : $cell}] }
    proc net {tmpl r c} { return [string map [list %r $r %c $c] $tmpl] }
}
