* Injection-locked ring oscillator

.subckt ilro_stage ina inb oa ob pctl nctl vdd vss

* starve both halves
xps sp pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same w and l as the control diode, so the stage copies the control current 1:1
xns sn nctl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the nctl diode

* switch the halves
xpa oa ina sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch only, wide enough that the starve device sets the current
xna oa ina sn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch only, half the pmos width
xpb ob inb sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xpa
xnb ob inb sn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xna

* cross-couple the outputs
xkpa oa ob sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the switch, holds the halves apart without stalling an edge
xkna oa ob sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the switch
xkpb ob oa sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xkpa
xknb ob oa sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xkna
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

* Switch every unit at its source and pull the source to vdd while off. A switched drain dumps its
* charge into pctl at each carry, and a floating source lets a subthreshold unit fade out over many cycles.
xnb0 pctl nc bs0 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one band unit of 3.4 uA, about 25 MHz at tt
xsb0 bs0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u a unit, so every unit drops the same few mV
xub0 bs0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnb1 pctl nc bs1 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two band units
xsb1 bs1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1u a unit
xub1 bs1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnb2 pctl nc bs2 vss sg13_lv_nmos w=0.6u l=1u ng=1 m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four band units
xsb2 bs2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1u a unit
xub2 bs2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd0 pctl nf ds0 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one fine unit, about 1 MHz at tt
xsd0 ds0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u a unit keeps the binary ratio
xud0 ds0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd1 pctl nf ds1 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two fine units
xsd1 ds1 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3u a unit
xud1 ds1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd2 pctl nf ds2 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four fine units
xsd2 ds2 d2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 0.3u a unit
xud2 ds2 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd3 pctl nf ds3 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; eight fine units
xsd3 ds3 d3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 0.3u a unit
xud3 ds3 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd4 pctl nf ds4 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 fine units
xsd4 ds4 d4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 0.3u a unit
xud4 ds4 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up
xnd5 pctl nf ds5 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 32 fine units
xsd5 ds5 d5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=1 m=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 0.3u a unit
xud5 ds5 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-up

* mirror the control into both rails
xpctl pctl pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as every stage starve device
xpcn nctl pctl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the nmos side
xncn nctl nctl vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as every stage starve device
xpcoff pctl en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; starves everything while disabled
xncoff nctl enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; starves everything while disabled

* Ramp the injection over most of a half period before it reaches the ring. A square injection
* current moves the locked phase by only about 0.5 UI across the whole lock range.
xpshs hp pctl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of a stage current
xnshs hn nctl vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of a stage current
xpsha sa injp hp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small, keeps the injp load near 1 fF
xnsha sa injp hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small
xpshb sb injn hp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpsha
xnshb sb injn hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnsha
xcsa sa vss cap_cmim w=2u l=2u ; about 6 fF, with the gates it sets a 1 ns ramp
xcsb sb vss cap_cmim w=2u l=2u ; matches xcsa

* cut the injection while ien is low
xpien ienb ien vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, ien is a static pin
xnien ienb ien vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xpijc jps ienb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; four times the tail, drops a few mV in series with it
xnijc jns ien vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; four times the tail

* inject into stage 0
xpijs jp pctl jps vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.15 of a stage current, sets a lock range near 9%
xnijs jn nctl jns vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.15 of a stage current
xpija p0 sa jp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small switch, the tail sets the current
xnija p0 sa jn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
xpijb p4 sb jp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches xpija
xnijb p4 sb jn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xnija

* close the ring with one crossing
xs0 p3 p7 p0 p4 pctl nctl vdd vss ilro_stage
xs1 p0 p4 p5 p1 pctl nctl vdd vss ilro_stage
xs2 p5 p1 p2 p6 pctl nctl vdd vss ilro_stage
xs3 p2 p6 p7 p3 pctl nctl vdd vss ilro_stage

* park the taps low while disabled
xnpk0 p0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the stages are starved off
xnpk1 p1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk2 p2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk3 p3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk4 p4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk5 p5 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk6 p6 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xnpk7 p7 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* load the taps with their wires
xw0 p0 vss cparasitic c=2f ; 20 um to clk_buf
xw1 p1 vss cparasitic c=2f ; 20 um to clk_buf
xw2 p2 vss cparasitic c=2f ; 20 um to clk_buf
xw3 p3 vss cparasitic c=2f ; 20 um to clk_buf
xw4 p4 vss cparasitic c=2f ; 20 um to clk_buf
xw5 p5 vss cparasitic c=2f ; 20 um to clk_buf
xw6 p6 vss cparasitic c=2f ; 20 um to clk_buf
xw7 p7 vss cparasitic c=2f ; 20 um to clk_buf
.ends ilro
