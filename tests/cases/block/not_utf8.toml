# refused: not UTF-8
block = "portage_bussel16_ÿþ"
