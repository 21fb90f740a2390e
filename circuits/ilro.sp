* Injection-locked ring oscillator

.subckt ilro_stage ina inb oa ob pctl nctl en enb ga gb tgp tgn up dn cm vdd vss

* starve both halves
xps sp pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same w and l as the control diode, so the stage copies the control current 1:1
xns sn nctl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the nctl diode

* switch the halves
xpa oa ina sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch only, wide enough that the starve device sets the current
xna oa ina sn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch only, half the pmos width
xpb ob inb sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xpa
xnb ob inb sn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xna

* Cross-couple the outputs, with the keepers cut while disabled. The stage that holds the parked
* ring's pending transition would otherwise join its two outputs through sp and sn.
xkcp kp enb sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the keeper, a few mV in series with it
xkcn kn en sn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the keeper
xkpa oa ob kp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the switch, holds the halves apart without stalling an edge
xkna oa ob kn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the switch
xkpb ob oa kp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xkpa
xknb ob oa kn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xkna

* Inject through small switches from tails that are cut at their gates. Every stage carries the same
* devices, and stages 1 and 3 hold theirs off, so that every ring node sees the same load.
xtp jp tgp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half of attempt 3's tail, each quadrature pair carries half the injection
xtn jn tgn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half of attempt 3's tail by length, a narrower one falls short at ss and -40 C
xjpa oa ga jp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch, the tail sets the current
xjna oa ga jn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width
xjpb ob gb jp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xjpa
xjnb ob gb jn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xjna

* Sense the common mode of the outputs through small inverters into a node about four periods slow.
* The rppd ends then sit on the inverter outputs, where their 18 fF of body capacitance stays off the ring.
xspa ma oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, about 0.7 fF on the ring node with the nmos
xsna ma oa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xspb mb ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xspa
xsnb mb ob vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xsna
xrma ma cm vss rppd w=0.5u l=95u b=3 m=1 ; about 200 kohm, 3 uA from each inverter
xrmb mb cm vss rppd w=0.5u l=95u b=3 m=1 ; matches xrma
xccm cm vss cap_cmim w=8u l=8u ; about 100 fF, with the two resistors about 10 ns

* pull a latched ring apart, held off in stages 1 to 3
xbup oa up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; outdrives the starved stage holding oa low
xbdn ob dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; outdrives the starved stage holding ob high
.ends ilro_stage

.subckt ilro injip injin injqp injqn ien b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* invert the enable
xpen enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, en is a static pin
xnen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* set the reference current
xnref rx nr vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; moderate inversion, its 0.43 V of vgs across xrref sets 27 uA with a small temperature drift
xnfol ry rx nr vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide, weak inversion keeps rx low so xpmir stays saturated at 1.14 V and -40 C
xpdio ry ry vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; wide for a low vsd
xpmir rx ry vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 1:1 with xpdio into xnref
xrref nr vss vss rppd w=0.5u l=30u b=0 m=1 ; 60 squares, about 15.6 kohm

* start the reference
xpstm st ry vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a sixth of the reference lifts st once the loop runs
xnstl st en vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, about 2 uA, pulls st low while no current flows
xpstk rx st vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum kick into the follower gate
xpsto st en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the kick off while disabled

* stop the reference while disabled
xpoff ry en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pulls the mirror gate to vdd
xnoff nr enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties nr
xnrxo rx enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the follower off

* copy the reference for the band units
xpcop nc ry vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 1:1 copy of the reference
xncop nc nc vss vss sg13_lv_nmos w=0.62u l=1u ng=1 m=8 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u ; eight 0.62u units of 3.5 uA, at the drain voltage the DAC units see

* scale the detune reference with the band
xpfin nf ry vdd vdd sg13_lv_pmos w=1.87u l=1u ng=1 m=1 as=0.6358p ad=0.6358p ps=4.42u pd=4.42u ; about 4.3 uA in band 0, sets the detune step
xpfb0 fb0 ry vdd vdd sg13_lv_pmos w=0.2u l=2u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; adds a twentieth of xpfin per band unit, so the detune range partly follows the band current
xsfb0 nf b0 fb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, a band change needs no clean edge
xpfb1 fb1 ry vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; two twentieths
xsfb1 nf b1 fb1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; switch
xpfb2 fb2 ry vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; four twentieths
xsfb2 nf b2 fb2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; switch
xnfin nf nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 40 fine units, about 0.1 uA each in band 0

* add the base current
xnbase pctl nc vss vss sg13_lv_nmos w=0.6u l=1u ng=1 m=9 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 31 uA, the floor of band 0

* Switch every band unit at its source and pull the source to vdd while off. The band is set before
* lock, and a floating source would let a subthreshold unit fade out over many cycles.
xnb0 pctl nc bs0 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one band unit of 3.4 uA, about 25 MHz at tt
xsb0 bs0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u a unit, so every unit drops the same few mV
xub0 bs0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnb1 pctl nc bs1 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two band units
xsb1 bs1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1u a unit
xub1 bs1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnb2 pctl nc bs2 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four band units
xsb2 bs2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1u a unit
xub2 bs2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
* Steer every detune unit between pctl and vdd. Its drain moves only between pctl and one gate-source
* drop below vdd, so a code change swings no node of the DAC through the supply and barely moves nf.
xnd0 dd0 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one fine unit, about 1 MHz at tt
xsd0 pctl d0 dd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, in the drain its drop does not set the current
xrd0 vdd d0b dd0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xsd0
xnd1 dd1 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two fine units
xsd1 pctl d1 dd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0
xrd1 vdd d1b dd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0
xnd2 dd2 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four fine units
xsd2 pctl d2 dd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0
xrd2 vdd d2b dd2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0
xnd3 dd3 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; eight fine units
xsd3 pctl d3 dd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0
xrd3 vdd d3b dd3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsd0

* Give d4 and d5 three equal segments of 16 units. Every major carry then turns one segment on and
* the four low bits off, and the upper bits never switch a binary 32 against 31 units.
xns1 ds1 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 fine units, on from code 16
xss1 pctl t1 ds1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice minimum for 16 units
xrs1 vdd t1b ds1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xss1
xns2 ds2 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 fine units, on from code 32
xss2 pctl t2 ds2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xss1
xrs2 vdd t2b ds2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xss1
xns3 ds3 nf vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 fine units, on from code 48
xss3 pctl t3 ds3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xss1
xrs3 vdd t3b ds3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xss1

* invert the low detune bits
xpi0 d0b d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, drives one switch gate
xni0 d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpi1 d1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xni1 d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpi2 d2b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xni2 d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpi3 d3b d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xni3 d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* decode the segments (t1 is d4 or d5, t2 is d5, t3 is d4 and d5)
xpo1 t1m d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair of the nor, twice minimum
xpo2 t1b d5 t1m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair of the nor
xno1 t1b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xno2 t1b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpt1 t1 t1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xnt1 t1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpt2 t2b d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xnt2 t2b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpu2 t2 t2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, two gates after d5 as t1 and t3 have
xnu2 t2 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpa1 t3b d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, parallel pair of the nand
xpa2 t3b d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xna1 t3b d4 t3m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair of the nand, twice minimum
xna2 t3m d5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair of the nand
xpt3 t3 t3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xnt3 t3 t3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* mirror the control into both rails
xpctl pctl pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as every stage starve device
xpcn nctl pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the nmos side
xncn nctl nctl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as every stage starve device
xpcoff pctl en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; starves everything while disabled
xncoff nctl enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; starves everything while disabled

* Ramp the injection over most of a half period before it reaches the ring. A square injection
* current moves the locked phase by only about 0.5 UI across the whole lock range. I and Q ramps
* overlap, so each pair has its own shaper tails.
xpshi hip pctl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current
xnshi hin nctl vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current, wide and long so it keeps its share at ss and -40 C
xpshia sa injip hip vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, keeps each spine load near 1 fF
xnshia sa injip hin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small
xpshib sb injin hip vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpshia
xnshib sb injin hin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnshia
xcsia sa vss cap_cmim w=2u l=2u ; about 6 fF, with the gates it sets a 1 ns ramp
xcsib sb vss cap_cmim w=2u l=2u ; matches xcsia
xpshq hqp pctl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current
xnshq hqn nctl vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current, wide and long so it keeps its share at ss and -40 C
xpshqa sc injqp hqp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, keeps each spine load near 1 fF
xnshqa sc injqp hqn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small
xpshqb sd injqn hqp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpshqa
xnshqb sd injqn hqn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnshqa
xcsqa sc vss cap_cmim w=2u l=2u ; about 6 fF, with the gates it sets a 1 ns ramp
xcsqb sd vss cap_cmim w=2u l=2u ; matches xcsqa

* Hold sa and sc high and sb and sd low unless both en and ien are high. Every stage then carries
* its injection devices alike while the ring runs free, as stages 1 and 3 always do.
xphn hnm en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, nand of en and ien
xphi hnm ien vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xnhn hnm en hns vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, twice minimum
xnhi hns ien vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xphr run hnm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, run is high while the ring is injected
xnhr run hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xhsa sa run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds sa against the shaper's quarter stage current
xhsb sb hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds sb near vss likewise
xhsc sc run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xhsa
xhsd sd hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xhsb
xdsa sa vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off, gives sa the junction of xhsb
xdsb sb vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; off, gives sb the junction of xhsa
xdsc sc vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xdsa
xdsd sd vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xdsb

* Cut the injection at the tail gates while run is low. A cut in the tails' sources would hang one
* more node on every switch.
xtpn igp run pctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass gate from pctl
xtpp igp hnm pctl vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pass gate from pctl
xtpu igp run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; turns the pmos tails off
xtnn ign run nctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass gate from nctl
xtnp ign hnm nctl vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pass gate from nctl
xtnd ign hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; turns the nmos tails off

* Close the ring with one crossing. I drives stage 0 and Q, a quarter period later, stage 2.
xs0 r3 r7 r0 r4 pctl nctl en enb sa sb igp ign up0 dn0 cm0 vdd vss ilro_stage
xs1 r0 r4 r5 r1 pctl nctl en enb vdd vss vdd vss vdd vss cm1 vdd vss ilro_stage
xs2 r5 r1 r2 r6 pctl nctl en enb sc sd igp ign vdd vss cm2 vdd vss ilro_stage
xs3 r2 r6 r7 r3 pctl nctl en enb vdd vss vdd vss vdd vss cm3 vdd vss ilro_stage

* Park r0 to r3 low and r4 to r7 high while disabled. That is a snapshot of the running ring with its
* one transition waiting at stage 0, so en starts a wave and never a common-mode latch.
xnpk0 r0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the stages are starved off
xnpk1 r1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk2 r2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk3 r3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xppk4 r4 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, twice the nmos
xppk5 r5 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xppk6 r6 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xppk7 r7 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum

* Break a common-mode latch of the ring. Each stage's sense inverters drive its cm node, so cm0 sits
* near vdd/2 in a running ring and moves towards the rail opposite to r0 and r4 once they latch. Only
* then does the pmos pull r0 up (both low) or the nmos pull r4 down (both high).
xhdp up0 cm0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong against xhdn, trips near 0.75 V
xhdn up0 cm0 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long
xldp dn0 cm0 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, trips near 0.4 V
xldn dn0 cm0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong against xldp

* Buffer every tap with one equal inverter fed from the opposite ring node, which keeps the polarity.
* What clk_buf hangs on the taps, and its rot setting, then stay off the ring and the injected node.
xbp0 p0 r4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; about 3.5 fF on the ring node with the nmos, drives clk_buf's tap inverter and 20 um of wire
xbn0 p0 r4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; half the pmos
xbp1 p1 r5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn1 p1 r5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp2 p2 r6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn2 p2 r6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp3 p3 r7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn3 p3 r7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp4 p4 r0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn4 p4 r0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp5 p5 r1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn5 p5 r1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp6 p6 r2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn6 p6 r2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0
xbp7 p7 r3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xbp0
xbn7 p7 r3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbn0

* load the ring nodes and the taps with their wires
xwr0 r0 vss cparasitic c=1f ; 10 um to the tap buffer
xwr1 r1 vss cparasitic c=1f ; 10 um to the tap buffer
xwr2 r2 vss cparasitic c=1f ; 10 um to the tap buffer
xwr3 r3 vss cparasitic c=1f ; 10 um to the tap buffer
xwr4 r4 vss cparasitic c=1f ; 10 um to the tap buffer
xwr5 r5 vss cparasitic c=1f ; 10 um to the tap buffer
xwr6 r6 vss cparasitic c=1f ; 10 um to the tap buffer
xwr7 r7 vss cparasitic c=1f ; 10 um to the tap buffer
xw0 p0 vss cparasitic c=2f ; 20 um to clk_buf
xw1 p1 vss cparasitic c=2f ; 20 um to clk_buf
xw2 p2 vss cparasitic c=2f ; 20 um to clk_buf
xw3 p3 vss cparasitic c=2f ; 20 um to clk_buf
xw4 p4 vss cparasitic c=2f ; 20 um to clk_buf
xw5 p5 vss cparasitic c=2f ; 20 um to clk_buf
xw6 p6 vss cparasitic c=2f ; 20 um to clk_buf
xw7 p7 vss cparasitic c=2f ; 20 um to clk_buf
.ends ilro
