# Runner case whose listed case passes

source [file join [file dirname [file normalize [info script]]] .. .. common.tcl]

test listed {a listed case that passes} -body {expr {1 + 1}} -result 2
finish
