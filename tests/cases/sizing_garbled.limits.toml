# A limits file with an array value, which the reader does not take
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gbw"
min = [10, 12]
