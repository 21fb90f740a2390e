* Stand-in for the des4to8_start deck whose divider nodes keep their start states and whose ck200 runs at 200 MHz
.subckt des4to8 d0 d1 d2 d3 ck0 rstb q0 q1 q2 q3 q4 q5 q6 q7 ck200 vdd vss
chalf half vss 10f
rhalf half vss 1g
clag half_lag vss 10f
rlag half_lag vss 1g
cload ck_load vss 10f
rload ck_load vss 1g
rck ck_source ck200 100
vck ck_source vss pulse(0 1.2 2n 50p 50p 2.45n 5n)
.ends des4to8
