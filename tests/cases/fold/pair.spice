.subckt pair vdd vss bias out
xleft vdd vss bias mid mirror
xright vdd vss mid out mirror
.ends pair
