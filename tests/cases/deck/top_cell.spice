* analog top of a test deck
.subckt top_cell a b
xblock a b block
.ends
