* Receive termination
.subckt rx_term pad vss
* one 10 um wide rppd sheet, 50 ohm at tt with its heads
xr pad vss vss rppd w=10u l=1.65u b=0 m=1 ; 10u wide so the 0.3 V swing is far from self-heating
.ends rx_term
