* a schematic with nothing in it
*.PININFO A:I
