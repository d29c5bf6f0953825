.subckt vrefgen vddq rc0 rc1 rc2 rc3 rc4 rc5 hc0 hc1 hc2 hc3 hc4 hc5 lc0 lc1 lc2 lc3 lc4 lc5 ec0 ec1 ec2 ec3 ec4 ec5 vref vref_hi vref_lo vref_edge mid vdd vss

* LADDER
Xladder vddq vss mid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vref_ladder

* TAP SELECTION
Xref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 rc0 rc1 rc2 rc3 rc4 rc5 vref vdd vss tap_mux
Xhi tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 hc0 hc1 hc2 hc3 hc4 hc5 vref_hi vdd vss tap_mux
Xlo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 lc0 lc1 lc2 lc3 lc4 lc5 vref_lo vdd vss tap_mux
Xedge tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ec0 ec1 ec2 ec3 ec4 ec5 vref_edge vdd vss tap_mux

* WIRE LOADS
Cw0 tap0 vss '0.15f*wire_scale*cap_scale'
Cw1 tap1 vss '0.15f*wire_scale*cap_scale'
Cw2 tap2 vss '0.15f*wire_scale*cap_scale'
Cw3 tap3 vss '0.15f*wire_scale*cap_scale'
Cw4 tap4 vss '0.15f*wire_scale*cap_scale'
Cw5 tap5 vss '0.15f*wire_scale*cap_scale'
Cw6 tap6 vss '0.15f*wire_scale*cap_scale'
Cw7 tap7 vss '0.15f*wire_scale*cap_scale'
Cw8 tap8 vss '0.15f*wire_scale*cap_scale'
Cw9 tap9 vss '0.15f*wire_scale*cap_scale'
Cw10 tap10 vss '0.15f*wire_scale*cap_scale'
Cw11 tap11 vss '0.15f*wire_scale*cap_scale'
Cw12 tap12 vss '0.15f*wire_scale*cap_scale'
Cw13 tap13 vss '0.15f*wire_scale*cap_scale'
Cw14 tap14 vss '0.15f*wire_scale*cap_scale'
Cw15 tap15 vss '0.15f*wire_scale*cap_scale'
Cw16 tap16 vss '0.15f*wire_scale*cap_scale'
Cw17 tap17 vss '0.15f*wire_scale*cap_scale'
Cw18 tap18 vss '0.15f*wire_scale*cap_scale'
Cw19 tap19 vss '0.15f*wire_scale*cap_scale'
Cw20 tap20 vss '0.15f*wire_scale*cap_scale'
Cw21 tap21 vss '0.15f*wire_scale*cap_scale'
Cw22 tap22 vss '0.15f*wire_scale*cap_scale'
Cw23 tap23 vss '0.15f*wire_scale*cap_scale'
Cw24 tap24 vss '0.15f*wire_scale*cap_scale'
Cw25 tap25 vss '0.15f*wire_scale*cap_scale'
Cw26 tap26 vss '0.15f*wire_scale*cap_scale'
Cw27 tap27 vss '0.15f*wire_scale*cap_scale'
Cw28 tap28 vss '0.15f*wire_scale*cap_scale'
Cw29 tap29 vss '0.15f*wire_scale*cap_scale'
Cw30 tap30 vss '0.15f*wire_scale*cap_scale'
Cw31 tap31 vss '0.15f*wire_scale*cap_scale'
Cw32 tap32 vss '0.15f*wire_scale*cap_scale'
Cw33 tap33 vss '0.15f*wire_scale*cap_scale'
Cw34 tap34 vss '0.15f*wire_scale*cap_scale'
Cw35 tap35 vss '0.15f*wire_scale*cap_scale'
Cw36 tap36 vss '0.15f*wire_scale*cap_scale'
Cw37 tap37 vss '0.15f*wire_scale*cap_scale'
Cw38 tap38 vss '0.15f*wire_scale*cap_scale'
Cw39 tap39 vss '0.15f*wire_scale*cap_scale'
Cw40 tap40 vss '0.15f*wire_scale*cap_scale'
Cw41 tap41 vss '0.15f*wire_scale*cap_scale'
Cw42 tap42 vss '0.15f*wire_scale*cap_scale'
Cw43 tap43 vss '0.15f*wire_scale*cap_scale'
Cw44 tap44 vss '0.15f*wire_scale*cap_scale'
Cw45 tap45 vss '0.15f*wire_scale*cap_scale'
Cw46 tap46 vss '0.15f*wire_scale*cap_scale'
Cw47 tap47 vss '0.15f*wire_scale*cap_scale'
Cw48 tap48 vss '0.15f*wire_scale*cap_scale'
Cw49 tap49 vss '0.15f*wire_scale*cap_scale'
Cw50 tap50 vss '0.15f*wire_scale*cap_scale'
Cw51 tap51 vss '0.15f*wire_scale*cap_scale'
Cw52 tap52 vss '0.15f*wire_scale*cap_scale'
Cw53 tap53 vss '0.15f*wire_scale*cap_scale'
Cw54 tap54 vss '0.15f*wire_scale*cap_scale'
Cw55 tap55 vss '0.15f*wire_scale*cap_scale'
Cw56 tap56 vss '0.15f*wire_scale*cap_scale'
Cw57 tap57 vss '0.15f*wire_scale*cap_scale'
Cw58 tap58 vss '0.15f*wire_scale*cap_scale'
Cw59 tap59 vss '0.15f*wire_scale*cap_scale'
Cw60 tap60 vss '0.15f*wire_scale*cap_scale'
Cw61 tap61 vss '0.15f*wire_scale*cap_scale'
Cw62 tap62 vss '0.15f*wire_scale*cap_scale'
Cw63 tap63 vss '0.15f*wire_scale*cap_scale'
.ends
