* Calibration input mux
.subckt cal_mux pad vref cal din vdd vss

* select inverter
xmp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two small gates
xmn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pass switches
xmpad pad calb din vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; about 300 ohm at 0.45 V, pole above 5 GHz with 4 samplers
xmref vref cal din vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only settles din to vref while trimming

* din wire
xwire din vss cparasitic c=5f ; 50 um to the four samplers
.ends cal_mux
