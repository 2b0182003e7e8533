[[spec]]
name = "supply_current"
figure = "op.idd_ua
max = 6
