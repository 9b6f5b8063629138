# refused: the block name is a boolean, not a string
block = true
library = "central"

[park]
driver = "portage_ebufn_8"
data = "portage_tiehi_1"
enable = "portage_inv_4"

[[lane]]
name = "lane0"
bits = "3:0"
pair = "portage_mux2_4"
final = "portage_mux2_4"
driver = "portage_ebufn_8"

[[lane]]
name = "lane1"
bits = "7:4"
pair = "portage_mux2_4"
final = "portage_mux2_4"
driver = "portage_ebufn_8"

[[lane]]
name = "lane2"
bits = "11:8"
pair = "portage_mux2_4"
final = "portage_mux2_4"
driver = "portage_ebufn_8"

[[lane]]
name = "lane3"
bits = "15:12"
pair = "portage_mux2_4"
final = "portage_mux2_4"
driver = "portage_ebufn_8"
pad = { d = "portage_tielo_1" }
