* Forwarded clock receiver
.subckt clk_rx inp inn injip injin injqp injqn vdd vss

* tail bias
xrbias pbias vss vss rppd w=0.5u l=11u b=0 m=1 ; about 6 kohm, 100 uA reference
xmbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L for a stable mirror over corners
xmtail tail pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; 4x the reference, 400 uA tail

* input pair
xmina na inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; steers the whole tail with 0.2 V of input
xminb nb inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* diode loads
xmloada na na vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low gm keeps na near 0.45 V, pair stays saturated
xmloadb nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* true output branch
xmdnp op na vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 mirror of na, pulls op low when inp is low
xmmp pdp nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdiop pdp pdp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; PMOS twice the NMOS width for equal edges
xmupp op pdp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* complement output branch
xmdnn on nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmn pdn na vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdion pdn pdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmupn on pdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* first inverters
xi1p bp op vdd vss clk_rx_inv wn=1u wp=2u
xi1n bn on vdd vss clk_rx_inv wn=1u wp=2u

* align the two crossings
xkp bn bp vdd vss clk_rx_inv wn=0.3u wp=0.6u
xkn bp bn vdd vss clk_rx_inv wn=0.3u wp=0.6u

* drive the rounding poles
xi2p cp bp vdd vss clk_rx_inv wn=6u wp=12u ; about 200 ohm against the 500 ohm pole
xi2n cn bn vdd vss clk_rx_inv wn=6u wp=12u

* Round the clock towards a sine with two poles near 400 MHz ahead of the polyphase. The polyphase
* gives the clock's 3rd and 5th harmonics no quarter-period delay, so they would skew I against Q.
xr1p cp f1p vss rppd w=2u l=3.7u b=0 m=1 ; about 500 ohm, a quarter of the polyphase's
xr1n cn f1n vss rppd w=2u l=3.7u b=0 m=1 ; matches xr1p
xc1p f1p vss cap_cmim w=23u l=23u ; about 800 fF
xc1n f1n vss cap_cmim w=23u l=23u ; matches xc1p
xr2p f1p f2p vss rppd w=2u l=3.7u b=0 m=1 ; about 500 ohm, a quarter of the polyphase's
xr2n f1n f2n vss rppd w=2u l=3.7u b=0 m=1 ; matches xr2p
xc2p f2p vss cap_cmim w=23u l=23u ; about 800 fF
xc2n f2n vss cap_cmim w=23u l=23u ; matches xc2p

* Split I and Q in two RC polyphase stages at 400 MHz. Each output takes R from its own input and C
* from the input before it, and the first stage's four inputs are f2p, f2p, f2n and f2n.
xpf1 f2p f2p f2n f2n a0 a1 a2 a3 vss clk_rx_polyphase
xpf2 a0 a1 a2 a3 q0 q1 q2 q3 vss clk_rx_polyphase

* Couple the polyphase to the limiters through capacitors into a shared bias near 0.64 vdd, where
* the nmos pairs keep their tails saturated at ss and -40 C. The rounding chain carries the
* receiver's duty error as a differential level of some 50 mV, as large as the sine.
xrvu vcm vdd vss rppd w=0.5u l=107u b=0 m=1 ; about 55 kohm, with xrvd sets 0.64 vdd
xrvd vcm vss vss rppd w=0.5u l=95u b=1 m=1 ; about 98 kohm
xcvm vcm vss cap_cmim w=20u l=20u ; about 600 fF, holds vcm against the four coupled sines
xcm0 q0 m0 cap_cmim w=11.5u l=11.5u ; about 200 fF against the limiter's 40 fF
xcm1 q1 m1 cap_cmim w=11.5u l=11.5u
xcm2 q2 m2 cap_cmim w=11.5u l=11.5u
xcm3 q3 m3 cap_cmim w=11.5u l=11.5u
xrm0 m0 vcm vss rppd w=0.5u l=9.5u b=0 m=1 ; about 5 kohm, short enough that no input current moves the level
xrm1 m1 vcm vss rppd w=0.5u l=9.5u b=0 m=1
xrm2 m2 vcm vss rppd w=0.5u l=9.5u b=0 m=1
xrm3 m3 vcm vss rppd w=0.5u l=9.5u b=0 m=1

* bias the limiter tails from the receiver's reference
xpnb nbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmbias, 100 uA
xnnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Restore full swing in one differential limiter for each pair. The input devices of 4 square um
* keep the I and Q mismatch near 2 mV, under 1 ps on the polyphase's sine. Q is taken from the
* polyphase's lagging pair.
xli m0 m2 li0 li2 nbias vdd vss clk_rx_limiter
xlq m3 m1 li1 li3 nbias vdd vss clk_rx_limiter
xl2i lj0 li0 vdd vss clk_rx_inv wn=1u wp=2u
xl2q lj1 li1 vdd vss clk_rx_inv wn=1u wp=2u
xl2ib lj2 li2 vdd vss clk_rx_inv wn=1u wp=2u
xl2qb lj3 li3 vdd vss clk_rx_inv wn=1u wp=2u

* align the crossings of each pair
xki0 lj0 lj2 vdd vss clk_rx_inv wn=0.3u wp=0.6u
xki2 lj2 lj0 vdd vss clk_rx_inv wn=0.3u wp=0.6u
xkq1 lj1 lj3 vdd vss clk_rx_inv wn=0.3u wp=0.6u
xkq3 lj3 lj1 vdd vss clk_rx_inv wn=0.3u wp=0.6u

* Drive the spine. The spine wires and their 16 ring loads belong to the deck, so that its segments
* can carry the other rings between them.
xl3i lk0 lj0 vdd vss clk_rx_inv wn=3u wp=6u
xl3q lk1 lj1 vdd vss clk_rx_inv wn=3u wp=6u
xl3ib lk2 lj2 vdd vss clk_rx_inv wn=3u wp=6u
xl3qb lk3 lj3 vdd vss clk_rx_inv wn=3u wp=6u
xdi injip lk0 vdd vss clk_rx_inv wn=9u wp=18u
xdq injqp lk1 vdd vss clk_rx_inv wn=9u wp=18u
xdib injin lk2 vdd vss clk_rx_inv wn=9u wp=18u
xdqb injqn lk3 vdd vss clk_rx_inv wn=9u wp=18u
.ends clk_rx

* Inverter for clk_rx
.subckt clk_rx_inv y a vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clk_rx_inv

* Limiter for clk_rx
.subckt clk_rx_limiter a b y yb nbias vdd vss
xmtail tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the reference, 200 uA
xmina na a tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4 square um
xminb nb b tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4 square um
xmloada na na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low gm keeps the pair saturated
xmloadb nb nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmupy y na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 mirror of na, pulls y up while a is high
xmmy py nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdioy py py vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos half the pmos width for equal edges
xmdny y py vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmupyb yb nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmyb pyb na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdioyb pyb pyb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdnyb yb pyb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clk_rx_limiter

* RC polyphase stage for clk_rx
.subckt clk_rx_polyphase i0 i1 i2 i3 o0 o1 o2 o3 vss
xr0 i0 o0 vss rppd w=1u l=7.5u b=0 m=1 ; about 2 kohm, with 200 fF a pole at 400 MHz
xr1 i1 o1 vss rppd w=1u l=7.5u b=0 m=1
xr2 i2 o2 vss rppd w=1u l=7.5u b=0 m=1
xr3 i3 o3 vss rppd w=1u l=7.5u b=0 m=1
xc0 i3 o0 cap_cmim w=11.5u l=11.5u ; about 200 fF
xc1 i0 o1 cap_cmim w=11.5u l=11.5u
xc2 i1 o2 cap_cmim w=11.5u l=11.5u
xc3 i2 o3 cap_cmim w=11.5u l=11.5u
.ends clk_rx_polyphase
