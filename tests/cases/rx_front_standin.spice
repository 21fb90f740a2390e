* Known-answer stand-ins for the rx_front deck
.subckt rx_term pad vss
r1 pad vss 45
.ends rx_term

.subckt vref_div vref vdd vss
rtop vdd vref 12k
rbot vref vss 3k
cdec vref vss 2p
.ends vref_div

* 400 ohm into 10 fF of wire and 4 x 10 fF of samplers, so the pole sits at 7.958 GHz
* 1 Mohm to vref gives (pad - vref) x 400 / 1.0004 Mohm of error
.subckt cal_mux pad vref cal din vdd vss
rpass pad din 400
rleak din vref 1meg
cwire din vss 10f
.ends cal_mux

.subckt sampler din vref clk t0 t1 t2 t3 t4 q vdd vss
cin din vss 10f
rq q vss 1meg
.ends sampler
