# refused: [lane] instead of [[lane]] makes lane one table, not an array of lanes
block = "portage_bussel16_central"
library = "central"

[park]
driver = "portage_ebufn_8"
data = "portage_tiehi_1"
enable = "portage_inv_4"

[lane]
name = "lane0"
bits = "15:0"
pair = "portage_mux2_4"
final = "portage_mux2_4"
driver = "portage_ebufn_8"
