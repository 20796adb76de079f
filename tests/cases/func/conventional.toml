[papers.case]
title = "Conventional compressor of two full adders"
file = "conventional.txt"
identity = { label = "1" }
table = { anchor = "Table 1: The same compressor", id = "case_table", section = "Table 1" }

[[sets]]
id = "conventional"
paper = "case"
section = "equations (2)-(5)"
equations = [
  { label = "2", defines = "s" },
  { label = "3", defines = "COUT" },
  { label = "4", defines = "SUM" },
  { label = "5", defines = "CARRY" },
]
