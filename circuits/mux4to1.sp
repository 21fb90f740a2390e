* Quarter-rate 4:1 serialiser

* Decode one bit slot and drive outb from it
* open_b and close_b are the inverted phases that start and end the slot, open and close the
* inverted opposite phases, which carry the same edges with the other polarity
.subckt mux4to1_leg q open_b close_b open close outb vdd vss
xnor_n1 sel open_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; wide so the slot closes before the next one opens
xnor_n2 sel close_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; wide so the slot closes before the next one opens
xnor_p1 sel open_b nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow so the slot opens after the last one closes
xnor_p2 nor_mid close_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow so the slot opens after the last one closes
xnand_n1 selb open nand_mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; narrow so the slot opens after the last one closes
xnand_n2 nand_mid close vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; narrow so the slot opens after the last one closes
xnand_p1 selb open vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wide so the slot closes before the next one opens
xnand_p2 selb close vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wide so the slot closes before the next one opens
xsel_n outb sel leg_n vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two fingers share the drain on outb
xdata_n leg_n q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the select in the stack
xsel_p outb selb leg_p vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; two fingers share the drain on outb, 5u with xout_n sets equal rise and fall
xdata_p leg_p q vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u ; matches the select in the stack
* Park the stack nodes at the rails outside the slot. Left floating they keep the previous bit of the
* same q and move the outb edge by 8 ps.
xreset_n leg_n selb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only has to settle leg_n within 3 UI
xreset_p leg_p sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only has to settle leg_p within 3 UI
.ends mux4to1_leg

.subckt mux4to1 q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd vss

* Buffer the phases
xbuf_n0 phb0 ph0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; about 7 fF on the phase pin
xbuf_p0 phb0 ph0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 2:1 for matched edges
xbuf_n90 phb90 ph90 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; about 7 fF on the phase pin
xbuf_p90 phb90 ph90 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 2:1 for matched edges
xbuf_n180 phb180 ph180 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; about 7 fF on the phase pin
xbuf_p180 phb180 ph180 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 2:1 for matched edges
xbuf_n270 phb270 ph270 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; about 7 fF on the phase pin
xbuf_p270 phb270 ph270 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 2:1 for matched edges

* Open slot k while ph_k and ph_(k-1) are high
xleg0 q0 phb0 phb270 phb180 phb90 outb vdd vss mux4to1_leg
xleg1 q1 phb90 phb0 phb270 phb180 outb vdd vss mux4to1_leg
xleg2 q2 phb180 phb90 phb0 phb270 outb vdd vss mux4to1_leg
xleg3 q3 phb270 phb180 phb90 phb0 outb vdd vss mux4to1_leg

* Drive the output
xout_n out outb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; 2.4u against the PMOS legs for equal rise and fall delay
xout_p out outb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 12 fF with about 30 ps edges
xwire out vss cparasitic c=2f ; 20 um to the sst_driver input
.ends mux4to1
