[[spec]]
name = "supply_current"
max = 6
unit = "uA"
