* Stand-ins for the din_kickback deck whose reference drifts by about 50 mV after the clocks start
.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends pad_esd

.subckt rx_term pad vss
r1 pad vss 50
.ends rx_term

.subckt vref_div vref vdd vss
rtop vdd vref 12k
rbot vref vss 3k
c1 vref vss 1p
.ends vref_div

.subckt cal_mux pad vref cal din vdd vss
rpass pad din 400
.ends cal_mux

* the four clocks always hold two samplers high, so the load on vref is steady once they all run
.subckt sampler din vref clk t0 t1 t2 t3 t4 q vdd vss
rkick clk vref 100k
cin din vss 10f
rq q vss 1meg
.ends sampler
