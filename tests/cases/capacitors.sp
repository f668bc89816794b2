* capacitor parser case: two cells and a level above them
.subckt decap a b vss
.param cu = {2f*cap_scale}
* designed capacitors: braces, a plain number, a named value, a multiplier, a continuation
Cbig a vss {5p*cap_scale}   $ the largest
Csmall a b 40f
Cnamed b vss c=1.5p m=2
Cunit a
+ b {cu*3}
* wire loads, left out of the list
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {cwl}
.param cwl = {1f*cap_scale*wire_scale*wire_scale_group}
.ends decap

.subckt pair a b vss
X1 a b vss decap
X2 b a vss decap m=2
.ends pair

.subckt top a b vss
Xp a b vss pair
Xd a b vss decap
.ends top
