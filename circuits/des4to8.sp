* Nibble to half-word deserializer

.subckt des4to8_inv in out vdd vss wn=0.4u wp=0.8u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends des4to8_inv

.subckt des4to8_nand a b out vdd vss wn=0.8u wp=0.8u
xmpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xmpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xmna out a stack vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
xmnb stack b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends des4to8_nand

* q is the inverse of d while clock is high and floats while it is low
.subckt des4to8_latch d clock clock_n q vdd vss wn=0.3u wp=0.5u
xdata_p pull_up d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xclock_p q clock_n pull_up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; next to q, so a data change while opaque stays off q
xclock_n q clock pull_down vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; next to q, so a data change while opaque stays off q
xdata_n pull_down d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
.ends des4to8_latch

* the same latch with q forced high while setb is low
.subckt des4to8_latch_set d clock clock_n setb q vdd vss wn=0.3u wp=0.5u
xset_p q setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static level, one latch node to hold
xdata_p pull_up d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; width set per instance
xclock_p q clock_n pull_up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6} ; next to q, as in the plain latch
xclock_n q clock pull_down vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; next to q, as in the plain latch
xdata_n pull_down d set_stack vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; width set per instance
xset_n set_stack setb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} ; matches the stack above it
.ends des4to8_latch_set

* rstb holds only the ck200 divider, with ck200 low. Drive it from a reset of its own in the
* logic and release it before the band scan, because the lock detector counts ck200 during the
* scan. The gearbox and FIFO keep a second reset in the logic.
.subckt des4to8 s0 s1 s2 s3 ck0 rstb d0 d1 d2 d3 d4 d5 d6 d7 ck200 vdd vss

* buffer ck0 into both phases
xck0_n ck0 ck0_n vdd vss des4to8_inv wn=0.5u wp=1u ; the only load on ck0
xck0_p ck0_n ck0_p vdd vss des4to8_inv wn=0.6u wp=1.2u ; eleven latch clock gates

* divide by two, half changing on falling ck0 and half_lag on rising
* rstb holds half_lag high as well as ck_load, so half stays low after a release at any phase and
* the first ck200 edge comes on a falling ck0 edge.
xhalf_lag ck_load ck0_p ck0_n rstb half_lag vdd vss des4to8_latch_set wn=0.3u wp=0.5u ; one latch gate
xhalf half_lag ck0_n ck0_p half vdd vss des4to8_latch wn=0.3u wp=0.5u ; one nand gate pair

* derive the bank clocks and ck200
xck_load half rstb ck_load vdd vss des4to8_nand wn=1.2u wp=1.2u ; twenty latch clock gates and two inverters
xck_old ck_load ck_old vdd vss des4to8_inv wn=0.6u wp=1.2u ; twenty latch clock gates
xck200 ck_load ck200 vdd vss des4to8_inv wn=1u wp=2u ; 15 fF of wire and logic in about 60 ps

* retime the four decisions to rising ck0
* s0 changes only a clock-to-q after rising ck0, too soon for hold there, so it is taken on falling
* ck0 first.
xs0_high s0 ck0_p ck0_n s0_high vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch gate pair
xs0_fall s0_high ck0_n ck0_p s0_fall vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch gate pair
xnew0 s0_fall ck0_p ck0_n new0 vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch and one inverter
xnew1_master s1 ck0_n ck0_p new1_master vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch gate pair
xnew1 new1_master ck0_p ck0_n new1 vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch and one inverter
xnew2_master s2 ck0_n ck0_p new2_master vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch gate pair
xnew2 new2_master ck0_p ck0_n new2 vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch and one inverter
xnew3_master s3 ck0_n ck0_p new3_master vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch gate pair
xnew3 new3_master ck0_p ck0_n new3 vdd vss des4to8_latch wn=0.3u wp=0.5u ; one latch and one inverter

* restore polarity on the odd paths
* Every latch inverts. The earlier nibble passes one latch more than the latest, and s0 one more
* than s1..s3, so bit 0 of the latest nibble and bits 1..3 of the earlier one get an inverter.
xnew0_n new0 new0_n vdd vss des4to8_inv wn=0.3u wp=0.5u ; one latch gate pair
xnew1_n new1 new1_n vdd vss des4to8_inv wn=0.3u wp=0.5u ; one latch gate pair
xnew2_n new2 new2_n vdd vss des4to8_inv wn=0.3u wp=0.5u ; one latch gate pair
xnew3_n new3 new3_n vdd vss des4to8_inv wn=0.3u wp=0.5u ; one latch gate pair

* hold the earlier nibble from rising ck200
xold0_master new0 ck_load ck_old old0_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold1_master new1_n ck_load ck_old old1_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold2_master new2_n ck_load ck_old old2_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold3_master new3_n ck_load ck_old old3_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold0 old0_master ck_old ck_load old0 vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold1 old1_master ck_old ck_load old1 vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold2 old2_master ck_old ck_load old2 vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xold3 old3_master ck_old ck_load old3 vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light

* hold the latest nibble from rising ck200
xd4_master new0_n ck_old ck_load d4_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xd5_master new1 ck_old ck_load d5_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xd6_master new2 ck_old ck_load d6_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light
xd7_master new3 ck_old ck_load d7_master vdd vss des4to8_latch wn=0.3u wp=0.3u ; a whole UI to settle, so narrow to keep the bank clocks light

* load the half-word at falling ck200
* d is driven while ck200 is low and floats on its wire while ck200 is high, after the logic has
* taken it.
xd0 old0 ck_load ck_old d0 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd1 old1 ck_load ck_old d1 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd2 old2 ck_load ck_old d2 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd3 old3 ck_load ck_old d3 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd4 d4_master ck_load ck_old d4 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd5 d5_master ck_load ck_old d5 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd6 d6_master ck_load ck_old d6 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical
xd7 d7_master ck_load ck_old d7 vdd vss des4to8_latch wn=0.4u wp=0.6u ; 8 fF of wire and logic gate in about 130 ps, not critical

* add the wire to the logic
xwire_d0 d0 vss cparasitic c=5f ; 50 um
xwire_d1 d1 vss cparasitic c=5f ; 50 um
xwire_d2 d2 vss cparasitic c=5f ; 50 um
xwire_d3 d3 vss cparasitic c=5f ; 50 um
xwire_d4 d4 vss cparasitic c=5f ; 50 um
xwire_d5 d5 vss cparasitic c=5f ; 50 um
xwire_d6 d6 vss cparasitic c=5f ; 50 um
xwire_d7 d7 vss cparasitic c=5f ; 50 um
xwire_ck200 ck200 vss cparasitic c=5f ; 50 um
.ends des4to8
