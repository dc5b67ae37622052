* passives only
.subckt cell D S
X0 D S cap_cmim l=10u w=10u
.ends cell
