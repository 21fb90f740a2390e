* Stand-in for the des4to8_start deck whose divider nodes are pinned low, so no .ic state above 0 V can hold
.subckt des4to8 d0 d1 d2 d3 ck0 rstb q0 q1 q2 q3 q4 q5 q6 q7 ck200 vdd vss
vhalf half vss 0
vlag half_lag vss 0
vload ck_load vss 0
rck ck_source ck200 100
vck ck_source vss pulse(0 1.2 2n 50p 50p 2.45n 5n)
.ends des4to8
