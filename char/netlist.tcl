# Structural Verilog of our cells, as OpenROAD's write_verilog and a designer
# write it: one module, instances `cell name (.PIN(net), ...);`.
#   char::v_instances TEXT   -> list of {cell name {pin net ...}}
#   char::v_ports TEXT       -> dict port -> input|output|inout
proc char::v_instances {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set out {}
    foreach {- cell name body} [regexp -all -inline {(?:^|;|\n)\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(\s*(\.[^;]*)\)\s*;} $text] {
        if {$cell in {module input output inout wire reg assign}} continue
        set conn {}
        foreach {- p n} [regexp -all -inline {\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)} $body] { lappend conn $p [string trim $n] }
        lappend out [list $cell $name $conn]
    }
    return $out
}
proc char::v_ports {text} {
    set out [dict create]
    if {![regexp {module\s+\S+\s*\(([^;]*)\)\s*;} $text -> hdr]} { return $out }
    foreach d [split $hdr ,] {
        if {[regexp {^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_]*)\s*$} $d -> dir n]} { dict set out $n $dir }
    }
    foreach {- dir n} [regexp -all -inline {\n\s*(input|output|inout)\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_]*)\s*;} $text] { dict set out $n $dir }
    return $out
}
