# the typical corner of the central limits alone, to keep a failing characterisation short
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
