# Runner case with one listed miss and one passing case

source [file join [file dirname [file normalize [info script]]] .. .. common.tcl]

test sum {a case that passes} -body {expr {1 + 1}} -result 2
test listed {a case that fails and is listed} -body {expr {1 + 1}} -result 3
finish
