* Calibration input mux
.subckt cal_mux pad vref cal din vdd vss

* select inverter
xmp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two small gates
xmn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pass switches
xmpad din calb pad vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; pole above 5 GHz into 4 samplers with the pad at 0.45 V, 1.14 V and -40 C, inner strips on din
xmref din cal vref vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; same as xmpad, so din sees the same source resistance and kickback in calibration as in mission

* din wire
xwire din vss cparasitic c=5f ; 50 um to the four samplers
.ends cal_mux
