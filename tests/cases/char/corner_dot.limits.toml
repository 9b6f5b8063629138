# the typical corner under a name that is no plain folder name (.), which must be refused before any folder is touched
kind = "cells"
kit = "sky130"

[[corner]]
name = "."
process = "tt"
vdd = 1.8
temp = 25
