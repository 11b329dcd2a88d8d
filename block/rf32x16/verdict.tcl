# The macro bench's words and its verdict on what it measures
# (block/rf32x16/spice.tcl), the limits set once: read there and by
# tests/macro.test.tcl on the measurements a bench run left.
namespace eval mverdict {
    # a Q read (or a latch written) counts as 1 at or above q_hi x VDD and as
    # 0 at or below q_lo x VDD
    variable q_hi 0.9
    variable q_lo 0.1
}
# the bench's words for B bits: {P NP expect writes}; P = 1010...01 from bit
# 0, NP its complement; expect: read cycle -> the word Q must show; writes:
# {cycle word value ...}, the value each write leaves on word a or b
proc mverdict::plan {B} {
    set P 0
    for {set k 0} {$k < $B} {incr k 2} { set P [expr {$P | (1 << $k)}] }
    set NP [expr {~$P & ((1 << $B) - 1)}]
    return [list $P $NP [dict create 3 $P 4 $NP 6 $NP 7 $P 9 $P] [list 1 a $P 2 b $NP 5 a $NP 6 b $P 8 a $P]]
}
# is a measured level v (V) not the wanted bit?
proc mverdict::level_bad {v want vdd} {
    variable q_hi; variable q_lo
    return [expr {$v eq "" || ($want && $v < $q_hi*$vdd) || (!$want && $v > $q_lo*$vdd)}]
}
# the reads (q<cycle>_<bit>) and, unless hd, the writes (s<cycle>_<bit>) of
# measurement dict r: {reads-ok reads writes-ok writes first-problem}
proc mverdict::judge {r B vdd hd} {
    lassign [plan $B] - - expect writes
    set okr 0; set nr 0; set okw 0; set nw 0; set first ""
    dict for {k exp} $expect {
        set why [word_problem $r q $k $B $exp $vdd "read cycle $k" Q]
        incr nr; if {$why eq ""} { incr okr } elseif {$first eq ""} { set first $why }
    }
    foreach {k w val} [expr {$hd ? {} : $writes}] {
        set why [word_problem $r s $k $B $val $vdd "write cycle $k" latch]
        incr nw; if {$why eq ""} { incr okw } elseif {$first eq ""} { set first $why }
    }
    return [list $okr $nr $okw $nw $first]
}
# the first bit of word VAL (B bits) whose level in r (keys PREFIX<k>_<bit>)
# is not the one expected, as "WHAT bit i: NAME=v V, expected b"; "" if none
proc mverdict::word_problem {r prefix k B val vdd what name} {
    for {set i 0} {$i < $B} {incr i} {
        set v [expr {[dict exists $r ${prefix}${k}_$i] ? [dict get $r ${prefix}${k}_$i] : ""}]
        set want [expr {($val >> $i) & 1}]
        if {[level_bad $v $want $vdd]} {
            return "$what bit $i: $name=[expr {$v eq "" ? "?" : [format %.3f $v]}] V, expected $want"
        }
    }
    return ""
}
