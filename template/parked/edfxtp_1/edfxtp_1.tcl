# PARKED, not a library cell (README, Flip-flops): with DE falling while CK is
# low the master keeps D (measured), so this is an enable flip-flop only with
# DE still during the low phase.  To try it: copy this file and edfxtp_1.cdl
# to cells/edfxtp_1/, edfxtp_1.spec.tcl to char/specs/edfxtp_1.tcl.
# edfxtp_1: positive-edge D flip-flop with enable DE (Q takes D on the rising
# CK edge while DE is high, keeps its value while DE is low), Q, drive 1
# (template/flop.tcl, nl::cell_edf).  dfxtp_1's latches; the master is
# clocked by G = CKN & DE (a NAND2 and an inverter), so with DE low it stays
# closed on the value the slave holds.  Enable rather than scan: Yosys maps
# $_DFFE_PP_ (ORFS's gcd needs it) straight onto a cell whose next_state is
# (D&DE)|(IQ&!DE).  Per device W, nfet / pfet:
#   every clock, NAND, latch and Im device   0.65 / 1.00
#   Is, Iq                                   0.65 / 1.00
# As dfxtp_1: the narrowest two-licon nfet; the li1 lines that carry CKN and
# CKB past the master bound the rows (nfet <= 0.65: its columns end 0.20
# under the CKB line; pfet <= 1.00 over the CKN line).
nl::cell_edf edfxtp_1 {wn 0.65 wp 1.00 wnq 0.65 wpq 1.00}
