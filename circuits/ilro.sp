* Injection-locked ring oscillator

.subckt ilro_stage ina inb oa ob pctl nctl en enb vdd vss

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
.ends ilro_stage

.subckt ilro injp injn ien b0 b1 b2 d0 d1 d2 d3 d4 d5 en p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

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
* current moves the locked phase by only about 0.5 UI across the whole lock range.
xpshs hp pctl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current
xnshs hn nctl vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current, wide and long so it keeps its share at ss and -40 C, where a narrow one slows the falling ramp
xpsha sa injp hp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, keeps the injp load near 1 fF
xnsha sa injp hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small
xpshb sb injn hp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpsha
xnshb sb injn hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnsha
xcsa sa vss cap_cmim w=2u l=2u ; about 6 fF, with the gates it sets a 1 ns ramp
xcsb sb vss cap_cmim w=2u l=2u ; matches xcsa

* Hold sa high and sb low unless both en and ien are high. Running ramps with the tails cut would
* carry charge between r0 and r4 through the floating tail nodes and pull the free-running ring
* towards the injection, and floating ramps could join the parked r0 and r4 the same way.
xphn hnm en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, nand of en and ien
xphi hnm ien vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum
xnhn hnm en hns vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair, twice minimum
xnhi hns ien vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xphr run hnm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, run is high while the ramps may move
xnhr run hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xhsa sa run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds sa against the shaper's quarter stage current
xhsb sb hnm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds sb near vss likewise
xdsa sa vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off, gives sa the junction of xhsb
xdsb sb vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; off, gives sb the junction of xhsa

* cut the injection while ien is low
xpien ienb ien vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, ien is a static pin
xnien ienb ien vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpijc jps ienb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; four times the tail, drops a few mV in series with it
xnijc jns ien vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; four times the tail

* inject into stage 0
xpijs jp pctl jps vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.15 of a stage current, sets a lock range near 9%
xnijs jn nctl jns vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.15 of a stage current, about 0.1 at ss and -40 C where the narrow device falls short
xpija r0 sa jp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small switch, the tail sets the current
xnija r0 sa jn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
xpijb r4 sb jp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpija
xnijb r4 sb jn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnija

* close the ring with one crossing
xs0 r3 r7 r0 r4 pctl nctl en enb vdd vss ilro_stage
xs1 r0 r4 r5 r1 pctl nctl en enb vdd vss ilro_stage
xs2 r5 r1 r2 r6 pctl nctl en enb vdd vss ilro_stage
xs3 r2 r6 r7 r3 pctl nctl en enb vdd vss ilro_stage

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

* Break a common-mode latch of the ring. Only while r0 and r4 are both high does the nmos pair pull r4
* down, and only while both are low does the pmos pair pull r0 up, so the running ring meets them only
* near its crossings and a latched ring resolves within a few periods.
xcbn1 r4 r0 cbn vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum width and long, a few uA against a stage current of tens
xcbn2 cbn r4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xcbn1
xcbp1 r0 r4 cbp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xcbn1, so r0 and r4 carry the same gates
xcbp2 cbp r0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xcbn1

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
