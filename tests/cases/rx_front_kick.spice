* Stand-ins for the rx_front deck that carry the pad swing onto vref through a known divider
.subckt rx_term pad vss
r1 pad vss 45
.ends rx_term

.subckt vref_div vref vdd vss
rtop vdd vref 12k
rbot vref vss 3k
.ends vref_div

.subckt cal_mux pad vref cal din vdd vss
rpass pad din 400
rleak din vref 24k
cwire din vss 10f
.ends cal_mux

.subckt sampler din vref clk t0 t1 t2 t3 t4 q vdd vss
cin din vss 10f
rq q vss 1meg
.ends sampler
