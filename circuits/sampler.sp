* StrongARM sampler
.subckt sampler din vref clk t0 t1 t2 t3 t4 q vdd vss

* Invert the clock
xclkp clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, only starts the reset half and keeps clk light
xclkn clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; pulls the tail gate down fast, it sets clk-to-q

* Switch the tail
xtail tail clkb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; keeps the tail near vdd while the latch regenerates

* Sense din against vref
xdin integ_zero din tail vdd sg13_lv_pmos w=8u l=0.15u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.15u halves the length-mismatch term of minimum L, din load about 11 fF
xref integ_one vref tail vdd sg13_lv_pmos w=8u l=0.15u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xdin

* Regenerate
xlatchpz dec_zero dec_one integ_zero vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; minimum L, a longer one adds 200 ps at ss
xlatchpo dec_one dec_zero integ_one vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; matches xlatchpz
xlatchnz dec_zero dec_one vss vss sg13_lv_nmos w=1.2u l=0.15u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; small against the PMOS so dec nodes settle high before they split
xlatchno dec_one dec_zero vss vss sg13_lv_nmos w=1.2u l=0.15u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; matches xlatchnz

* Reset low while clk is low
xresetiz integ_zero clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds integ_zero below 5 mV against tail leakage at ss
xresetio integ_one clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xresetiz
xresetdz dec_zero clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clears dec_zero within 100 ps, little load on the latch
xresetdo dec_one clkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xresetdz

* Hold the decision in a NOR latch
xholdqpa q_mid dec_zero vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; series pair at twice the NMOS width
xholdqpb q qb q_mid vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; drives q and its 6 fF
xholdqna q dec_zero vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; larger adds hysteresis through its state-dependent gate load
xholdqnb q qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches xholdqna
xholdbpa qb_mid dec_one vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; mirror of the q side so both dec nodes see the same load
xholdbpb qb q qb_mid vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; mirror of xholdqpb
xholdbna qb dec_one vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; mirror of xholdqna
xholdbnb qb q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; mirror of xholdqnb

* Load q with its wire
xwireq q vss cparasitic c=3f ; 30 um to des4to8

* Decode the trim code
* A positive code (t4 = 1) adds current on the din side, so the threshold rises with the code.
xsignp t4b t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xsignn t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz0pa enb_zero0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz0pb enb_zero0 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz0na enb_zero0_mid t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz0nb enb_zero0 t4 enb_zero0_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz1pa enb_zero1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz1pb enb_zero1 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz1na enb_zero1_mid t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz1nb enb_zero1 t4 enb_zero1_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz2pa enb_zero2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz2pb enb_zero2 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz2na enb_zero2_mid t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz2nb enb_zero2 t4 enb_zero2_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz3pa enb_zero3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz3pb enb_zero3 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz3na enb_zero3_mid t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdecz3nb enb_zero3 t4 enb_zero3_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco0pa enb_one0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco0pb enb_one0 t4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco0na enb_one0_mid t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco0nb enb_one0 t4b enb_one0_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco1pa enb_one1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco1pb enb_one1 t4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco1na enb_one1_mid t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco1nb enb_one1 t4b enb_one1_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco2pa enb_one2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco2pb enb_one2 t4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco2na enb_one2_mid t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco2nb enb_one2 t4b enb_one2_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco3pa enb_one3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco3pb enb_one3 t4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco3na enb_one3_mid t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control
xdeco3nb enb_one3 t4b enb_one3_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static control

* Add trim current on the din side
* The leg gates sit at vss rather than vref because legs on vref nearly doubled the kickback there.
xswz0 leg_zero0 enb_zero0 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four times the leg width so it drops little
xlegz0 integ_zero vss leg_zero0 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; unit leg, 0.53u puts the step between 2.7 mV at ss and 6 mV at ff
xswz1 leg_zero1 enb_zero1 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two unit switches
xlegz1 integ_zero vss leg_zero1 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; two unit legs
xswz2 leg_zero2 enb_zero2 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four unit switches
xlegz2 integ_zero vss leg_zero2 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; four unit legs
xswz3 leg_zero3 enb_zero3 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; eight unit switches
xlegz3 integ_zero vss leg_zero3 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; eight unit legs

* Add trim current on the vref side
xswo0 leg_one0 enb_one0 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xswz0
xlego0 integ_one vss leg_one0 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xlegz0
xswo1 leg_one1 enb_one1 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xswz1
xlego1 integ_one vss leg_one1 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xlegz1
xswo2 leg_one2 enb_one2 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xswz2
xlego2 integ_one vss leg_one2 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xlegz2
xswo3 leg_one3 enb_one3 tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xswz3
xlego3 integ_one vss leg_one3 vdd sg13_lv_pmos w=0.15u l=0.53u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xlegz3

.ends sampler
