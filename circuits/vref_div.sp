* Reference divider
.subckt vref_div vref vdd vss

* divider at vdd x 0.192
xtop vdd vref vss rppd w=0.5u l=24.4u b=0 m=1 ; 12.5 kohm, keeps the divider under 100 uA at 1.26 V
xbot vref vss vss rppd w=0.5u l=5.6u b=0 m=1 ; 3.0 kohm, mid-level of 0 and vdd x 50/130 ohm

* decoupling
xdec vref vss cap_cmim w=48u l=48u ; 3.5 pF holds four samplers' kickback under 5 mV at ff
xwire vref vss cparasitic c=8f ; 80 um to the four samplers and cal_mux
.ends vref_div
