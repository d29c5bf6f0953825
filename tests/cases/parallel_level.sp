.subckt bank pad g1 g2 vss
* LEGS
x1 pad g1 vss leg
x2 pad g1 vss leg
x3 pad g1 vss leg
x4 pad g2 vss leg
.ends
