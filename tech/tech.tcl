# The tech folder's one entry: the rule table (kit values read from Magic's
# sky130A ruleset) and our library's template, loaded as tpl::KEY variables.
#   source tech/tech.tcl      (from any folder; reads nothing but tech/ and the PDK)
set _techdir [file dirname [file normalize [info script]]]
source $_techdir/rules.tcl
source $_techdir/template.tcl
tech::template_use [tech::template_read $_techdir/templates/nodelint.tcl]
unset _techdir
