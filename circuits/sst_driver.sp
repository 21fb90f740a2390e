* SST output driver

.subckt sst_driver_segment data en pad vdd vss

* invert the enable
xenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, minimum size
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static, minimum size

* Each turn-off device is stronger than the series pair that turns the other switch on,
* so a switch opens before its partner closes and the crowbar current stays small.
* The enable transistor of each stack sits at the rail, so the inner node holds the rail while enabled.

* drive the pull-up gate
xpgp pg data vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; fast pull-up turn-off
xpgh pg en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds pg against data coupling while disabled
xpgn pg data pgm vss sg13_lv_nmos w=9.5u l=0.13u ng=2 m=1 as=3.23p ad=1.805p ps=20.36u pd=10.26u ; turn-on, matched to ng for equal rise and fall delay
xpge pgm en vss vss sg13_lv_nmos w=9.5u l=0.13u ng=2 m=1 as=3.23p ad=1.805p ps=20.36u pd=10.26u ; same as xpgn, in series

* drive the pull-down gate
xngn ng data vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; fast pull-down turn-off
xngl ng enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds ng against data coupling while disabled
xngp ng data ngm vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 m=1 as=2.21p ad=1.235p ps=14.36u pd=7.26u ; turn-on, matched to pg for equal rise and fall delay
xnge ngm enb vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 m=1 as=2.21p ad=1.235p ps=14.36u pd=7.26u ; same as xngp, in series

* switch and series resistor
xswp sw pg vdd vdd sg13_lv_pmos w=104u l=0.13u ng=16 m=1 as=21.71p ad=19.76p ps=123.7u pd=110.1u ; 21 ohm at tt, wide so its corner spread stays small
xswn sw ng vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 20 ohm at tt, wide so its corner spread stays small
xres sw pad vss rppd w=6u l=3.81u b=0 m=1 ; 177 ohm at tt, about 90% of each leg, 0.4 mA/um at a high level

.ends sst_driver_segment

.subckt sst_driver in en0 en1 en2 en3 pad vdd vss

* buffer the input
xbuf1p buf1 in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; about 10 fF at in
xbuf1n buf1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 10 fF at in
xbuf2p data buf1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=4 m=1 as=5.565p ad=3.99p ps=33.62u pd=22.52u ; fanout 5 into the segment gates
xbuf2n data buf1 vss vss sg13_lv_nmos w=9u l=0.13u ng=2 m=1 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; fanout 5 into the segment gates
xcdata data vss cparasitic c=6f ; 60 um along the four segments

* place the segments
xseg0 data en0 pad vdd vss sst_driver_segment
xseg1 data en1 pad vdd vss sst_driver_segment
xseg2 data en2 pad vdd vss sst_driver_segment
xseg3 data en3 pad vdd vss sst_driver_segment

* load the pad wire
xcpad pad vss cparasitic c=5f ; 50 um from the resistors to the pad

.ends sst_driver
