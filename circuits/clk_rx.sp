* Forwarded clock receiver
.subckt clk_rx inp inn injp injn vdd vss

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

* Drive the spine. The spine wire and its 16 ring loads belong to the deck, so that its segments can
* carry the other rings between them.
xi2p cp bp vdd vss clk_rx_inv wn=3u wp=6u
xi2n cn bn vdd vss clk_rx_inv wn=3u wp=6u
xi3p injp cn vdd vss clk_rx_inv wn=9u wp=18u
xi3n injn cp vdd vss clk_rx_inv wn=9u wp=18u
.ends clk_rx

* Inverter for clk_rx
.subckt clk_rx_inv y a vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clk_rx_inv
