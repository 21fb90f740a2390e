* 8:4 retimer
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph90 ph270 rstb q0 q1 q2 q3 ck200 vdd vss

* invert ph0
* ph90 and ph270 are each other's inverse, so the launch latches take both pins and need no local inverter.
xph0_n ph0 ph0_n vdd vss ser8to4_inv wn=0.7u wp=1.4u ; ten clock gates

* retime reset release to ph0
* rstb sets sync1_master, and every later stage follows through its unclocked pull-up or pull-down, so
* the chain and ck200 clear within a few gate delays. Release reaches the divider only after two ph0
* rising edges, so ck200 first rises on the third. A release inside the first stage's aperture can
* resolve on either of two ph0 edges, so two lanes released that close to an edge can still differ by
* one ph0 period.
xsync1_set sync1_master rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds a static level
xsync1_clock sync1_master ph0_n sync1_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two gates
xsync1_hold sync1_stack rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps the pull-down off the set
xsync1_up sync1 ph0_n sync1_pull vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two-high stack into two gates
xsync1_data sync1_pull sync1_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two-high stack into two gates
xsync1_clear sync1 sync1_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two gates
xrsync_set rsync_master sync1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three gates on the clearing path
xrsync_clock rsync_master ph0_n rsync_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; three gates
xrsync_data rsync_stack sync1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; three gates
xrsync_up rsync ph0_n rsync_pull vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two-high stack, two divider gates
xrsync_high rsync_pull rsync_master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two-high stack, two divider gates
xrsync_clear rsync rsync_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two divider gates

* divide ph0 by 2, held low by rsync
xmaster_up half_master ph0 master_pull vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one slave gate pair
xmaster_reset half_master rsync vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one slave gate pair
xmaster_toggle_p master_pull ck200_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one slave gate pair
xmaster_down half_master ph0_n master_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three-high stack
xmaster_enable master_stack rsync master_tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three-high stack
xmaster_toggle_n master_tail ck200_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three-high stack
xhalf half_master ph0 ph0_n half vdd vss ser8to4_latch wn=1u wp=2u ; sets the ck200 delay with the two inverters
xhalf_clear half rsync_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the slave pull-up is off once half_master is set
xck200_n half ck200_n vdd vss ser8to4_inv wn=1.6u wp=3.2u ; twenty bank gates and the ck200 driver
xck200 ck200_n ck200 vdd vss ser8to4_inv wn=2.4u wp=4.8u ; twenty bank gates and 20 fF of wire and logic
xwire_ck200 ck200 vss cparasitic c=10f ; 100 um to the logic

* capture half-word on ck200 falling and pair nibbles
* Each nibble node carries the first nibble while ck200 is low and the second while it is high. ck200
* changes about 1.3 UI away from the ph270 edges that take it.
xpair0 d0 d4 ck200 ck200_n nibble0_n vdd vss ser8to4_pair
xpair1 d1 d5 ck200 ck200_n nibble1_n vdd vss ser8to4_pair
xpair2 d2 d6 ck200 ck200_n nibble2_n vdd vss ser8to4_pair
xpair3 d3 d7 ck200 ck200_n nibble3_n vdd vss ser8to4_pair

* launch q0 and q1 on ph270
xlaunch0_master nibble0_n ph90 ph270 launch0_master vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xlaunch1_master nibble1_n ph90 ph270 launch1_master vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xlaunch0 launch0_master ph270 ph90 launch0_n vdd vss ser8to4_latch wn=0.5u wp=0.8u ; drives the q inverter
xlaunch1 launch1_master ph270 ph90 launch1_n vdd vss ser8to4_latch wn=0.5u wp=0.8u ; drives the q inverter

* hold q2 and q3's nibble from ph0 rising, launch on ph90
* The nibble node turns over after ck200, so its master closes on the ph0 edge that ck200 follows. At ff
* the node moves about 80 ps after the master has closed. The slave opens only while ph90 and ph0 are
* both high, which closes it before the master reopens.
xlaunch2_master nibble2_n ph0_n ph0 launch2_master vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xlaunch3_master nibble3_n ph0_n ph0 launch3_master vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xlaunch2 launch2_master ph90 ph0 ph270 ph0_n launch2_n vdd vss ser8to4_latch_and wn=0.5u wp=0.8u ; drives the q inverter through three-high stacks
xlaunch3 launch3_master ph90 ph0 ph270 ph0_n launch3_n vdd vss ser8to4_latch_and wn=0.5u wp=0.8u ; drives the q inverter through three-high stacks

* drive q
xq0 launch0_n q0 vdd vss ser8to4_inv wn=0.8u wp=1.6u ; edges near 50 ps into 8 fF of pin and wire
xq1 launch1_n q1 vdd vss ser8to4_inv wn=0.8u wp=1.6u ; edges near 50 ps into 8 fF of pin and wire
xq2 launch2_n q2 vdd vss ser8to4_inv wn=0.8u wp=1.6u ; edges near 50 ps into 8 fF of pin and wire
xq3 launch3_n q3 vdd vss ser8to4_inv wn=0.8u wp=1.6u ; edges near 50 ps into 8 fF of pin and wire
xwire_q0 q0 vss cparasitic c=2f ; 20 um to mux4to1
xwire_q1 q1 vss cparasitic c=2f ; 20 um to mux4to1
xwire_q2 q2 vss cparasitic c=2f ; 20 um to mux4to1
xwire_q3 q3 vss cparasitic c=2f ; 20 um to mux4to1
.ends ser8to4

* one bit of each nibble onto a shared node
* The first nibble's bit is stored on the gate behind a transmission gate and the second's passes three
* latches, so both arrive inverted. The held nodes float for up to 2.5 ns, and at ss and 125 C they
* drift less than 50 mV over ten times that.
.subckt ser8to4_pair first second ck200 ck200_n nibble_n vdd vss
xfirst_capture first ck200 ck200_n first_held vdd vss ser8to4_pass wn=0.3u wp=0.3u ; one latch gate pair
xfirst_drive first_held ck200_n ck200 nibble_n vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xsecond_capture second ck200 ck200_n second_master vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xsecond_hold second_master ck200_n ck200 second_held vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
xsecond_drive second_held ck200 ck200_n nibble_n vdd vss ser8to4_latch wn=0.3u wp=0.5u ; one latch gate pair
.ends ser8to4_pair

* q is the inverse of d while clock is high and floats while it is low
.subckt ser8to4_latch d clock clock_n q vdd vss wn=0.3u wp=0.5u
xdata_p pull_up d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xclock_p q clock_n pull_up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; next to q, so a data change while opaque stays off q
xclock_n q clock pull_down vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; next to q, so a data change while opaque stays off q
xdata_n pull_down d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends ser8to4_latch

* the same latch, open only while both clocks are high
.subckt ser8to4_latch_and d clock gate clock_n gate_n q vdd vss wn=0.5u wp=0.8u
xdata_p pull_up d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xgate_p gated_up gate_n pull_up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xclock_p q clock_n gated_up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; next to q, as in the plain latch
xclock_n q clock gated_down vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; next to q, as in the plain latch
xgate_n gated_down gate pull_down vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
xdata_n pull_down d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends ser8to4_latch_and

* q follows d while clock is high
.subckt ser8to4_pass d clock clock_n q vdd vss wn=0.3u wp=0.3u
xpass_n q clock d vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
xpass_p q clock_n d vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
.ends ser8to4_pass

.subckt ser8to4_inv in out vdd vss wn=0.4u wp=0.8u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends ser8to4_inv
