# The .spiceinit of every ngspice run: the kit's spinit (BSIM "nf" vs "W"
# behaviour, no model check) and one thread.  ngspice's OpenMP device loading
# starts num_threads threads (2 unless set; OMP_NUM_THREADS is not read), and
# with two sessions on two cores the threads spin waiting for each other on
# one core: a characterization point of 0.3 s took 6 s (CI on two cores).
# One thread gives the same numbers.
proc spiceinit {dir} {
    set f [open $::env(PDK_ROOT)/sky130A/libs.tech/combined/spinit]; set t [read $f]; close $f
    set f [open $dir/.spiceinit w]
    puts -nonewline $f $t
    puts $f "* one OpenMP thread per session (flow/spiceinit.tcl)\nset num_threads=1"
    close $f
}
