* Sampler clock select
.subckt clk_buf p0 p1 p2 p3 p4 p5 p6 p7 rot ck0 ck90 ck180 ck270 vdd vss

* invert the taps
xtap0 p0 pb0 vdd vss clk_buf_tap
xtap1 p1 pb1 vdd vss clk_buf_tap
xtap2 p2 pb2 vdd vss clk_buf_tap
xtap3 p3 pb3 vdd vss clk_buf_tap
xtap4 p4 pb4 vdd vss clk_buf_tap
xtap5 p5 pb5 vdd vss clk_buf_tap
xtap6 p6 pb6 vdd vss clk_buf_tap
xtap7 p7 pb7 vdd vss clk_buf_tap

* load the odd taps like the even ones
xpad1 vdd pb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; clock gates on pb0, trimmed for equal even and odd delays
xpad3 vdd pb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; clock gates on pb2, trimmed likewise
xpad5 vss pb5 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; clock gates on pb4, trimmed likewise
xpad7 vss pb7 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; clock gates on pb6, trimmed likewise

* retime rot
xsync rot rsync pb0 pb2 pb4 pb6 vdd vss clk_buf_sync

* Select k is written while p(2k+6) is high, a 2 UI window that opens 0.5 UI after its odd candidate
* falls. Its input moved 1 UI before the window opened, so the select changes once, near the start,
* while both candidates are low. The synchroniser closes on p4 rising, 1 UI before select 0 opens.
xsel0 rsync rsel0 rselb0 pb6 pb2 vdd vss clk_buf_hold
xsel1 rsel0 rsel1 rselb1 pb0 pb4 vdd vss clk_buf_hold
xsel2 rsel1 rsel2 rselb2 pb2 pb6 vdd vss clk_buf_hold
xsel3 rsel2 rsel3 rselb3 pb4 pb0 vdd vss clk_buf_hold

* Each output passes the inverted opposite taps (pb4 and pb5 for ck0), which are in phase with its
* own candidates, so the two inverters after the pass gates keep the polarity.
xout0 pb4 pb5 rsel0 rselb0 ck0 vdd vss clk_buf_select
xout1 pb6 pb7 rsel1 rselb1 ck90 vdd vss clk_buf_select
xout2 pb0 pb1 rsel2 rselb2 ck180 vdd vss clk_buf_select
xout3 pb2 pb3 rsel3 rselb3 ck270 vdd vss clk_buf_select

* match the des4to8 clock load on ck0
xdummy1 vss ck90 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; des4to8 clock input as one gate, trimmed to the ck0 delay
xdummy2 vss ck180 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; as xdummy1
xdummy3 vss ck270 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; as xdummy1

* add the output wires
xw0 ck0 vss cparasitic c=5f ; 50 um to the sampler and des4to8
xw1 ck90 vss cparasitic c=5f ; 50 um to the sampler
xw2 ck180 vss cparasitic c=5f ; 50 um to the sampler
xw3 ck270 vss cparasitic c=5f ; 50 um to the sampler
.ends clk_buf

.subckt clk_buf_tap p pb vdd vss
xn pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 fF on the ring tap with the PMOS
xp pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
.ends clk_buf_tap

* The latch is open while p0 and p2 are high and p4 and p6 low (1 UI), and the clocked keeper holds n
* from p4 rising until p0 rises again. n floats for the 1 UI in between.
.subckt clk_buf_sync d q pb0 pb2 pb4 pb6 vdd vss
* write n
xca sa pb0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small, loads a tap
xdp sb d sa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; wider, rot has no other load
xcb n pb2 sb vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small, loads a tap
xcc n pb4 sc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads a tap
xdn sc d sd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the clock devices
xcd sd pb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads a tap

* hold n
xqn q n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; sets the regeneration time with the keeper
xqp q n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS
xkp kp q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; full strength, the keeper is off during writes
xkpc n pb4 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads a tap
xknc n pb0 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads a tap
xkn kn q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; full strength, the keeper is off during writes
.ends clk_buf_sync

* n is dynamic. It is rewritten in every window and floats for the other 2 UI of the period, so the
* select holds as long as the ring runs. The clock devices sit next to n to keep charge from the
* data devices off it while d changes.
.subckt clk_buf_hold d q qb ckb ck vdd vss
* write n while ckb is low and ck high
xdp sp d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the clock device
xcp n ckb sp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, loads a tap
xcn n ck sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the PMOS
xdn sn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the clock device

* drive the pass gates
xqn q n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two pass gates and the next register
xqp q n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
xbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as strong as q, so both gates of a pass gate move together
xbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
.ends clk_buf_hold

* Both candidates are low whenever sel moves, so the pass gates switch without a step on y. The mid
* inverter is skewed to keep the rising delay 12 to 36 ps above the falling one at every corner and
* crossing run, because a return to rot 0 leaves one low phase of 1.5 UI plus that difference.
.subckt clk_buf_select pbeven pbodd sel selb ck vdd vss
* pass the even candidate while sel is low
xen y selb pbeven vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small, y carries one inverter
xep y sel pbeven vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; twice the NMOS

* pass the odd candidate while sel is high
xon y sel pbodd vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; same as the even side
xop y selb pbodd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; same as the even side

* drive the sampler
xmn yb y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow fall of yb delays the rising ck, so the low phase after a return to rot 0 holds 1.5 UI at sf
xmp yb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3.3 times the NMOS for the rise and fall offset
xdn ck yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 20 fF with the wire in about 35 ps at tt
xdp ck yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS
.ends clk_buf_select
