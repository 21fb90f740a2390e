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

* Couple the polyphase to the limiters through capacitors into a shared bias. The rounding chain
* carries the receiver's duty error as a differential level of some 50 mV, as large as the sine.
xrvu vcm vdd vss rppd w=0.5u l=95u b=1 m=1 ; about 100 kohm, divider to vdd/2 with xrvd
xrvd vcm vss vss rppd w=0.5u l=95u b=1 m=1 ; matches xrvu
xcvm vcm vss cap_cmim w=20u l=20u ; about 600 fF, holds vcm against the four coupled sines
xcm0 q0 m0 cap_cmim w=11.5u l=11.5u ; about 200 fF against the limiter's 50 fF
xcm1 q1 m1 cap_cmim w=11.5u l=11.5u
xcm2 q2 m2 cap_cmim w=11.5u l=11.5u
xcm3 q3 m3 cap_cmim w=11.5u l=11.5u
xrm0 m0 vcm vss rppd w=0.5u l=9.5u b=0 m=1 ; about 5 kohm, short enough that no input current moves the level
xrm1 m1 vcm vss rppd w=0.5u l=9.5u b=0 m=1
xrm2 m2 vcm vss rppd w=0.5u l=9.5u b=0 m=1
xrm3 m3 vcm vss rppd w=0.5u l=9.5u b=0 m=1

* Restore full swing in two stages of self-biased comparators, each stage comparing the two
* outputs of one pair both ways. Every crossing then falls where the pair's two sides meet, whatever
* the amplitude. The first stage's input devices of 4 square um keep the I and Q mismatch near 2 mV,
* under 1 ps on the polyphase's sine. Q is taken from the polyphase's lagging pair.
xli m0 m2 li0 vdd vss clk_rx_limiter
xlib m2 m0 li2 vdd vss clk_rx_limiter
xlq m3 m1 li1 vdd vss clk_rx_limiter
xlqb m1 m3 li3 vdd vss clk_rx_limiter
xl2i li0 li2 lj0 vdd vss clk_rx_comparator
xl2ib li2 li0 lj2 vdd vss clk_rx_comparator
xl2q li1 li3 lj1 vdd vss clk_rx_comparator
xl2qb li3 li1 lj3 vdd vss clk_rx_comparator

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
.subckt clk_rx_limiter a b y vdd vss
xmpt pt bias vdd vdd sg13_lv_pmos w=6u l=0.34u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; both tails follow the bias branch
xmnt nt bias vss vss sg13_lv_nmos w=3u l=0.34u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpa bias a pt vdd sg13_lv_pmos w=12u l=0.34u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 4 square um, wide and short for gain at 400 MHz
xmna bias a nt vss sg13_lv_nmos w=12u l=0.34u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 4 square um
xmpb y b pt vdd sg13_lv_pmos w=12u l=0.34u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches xmpa
xmnb y b nt vss sg13_lv_nmos w=12u l=0.34u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches xmna
.ends clk_rx_limiter

* Second comparator for clk_rx
.subckt clk_rx_comparator a b y vdd vss
xmpt pt bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; both tails follow the bias branch
xmnt nt bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa bias a pt vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; its offset is divided by the first stage's gain
xmna bias a nt vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb y b pt vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmpa
xmnb y b nt vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmna
.ends clk_rx_comparator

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
