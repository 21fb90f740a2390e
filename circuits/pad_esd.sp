* Pad with ESD diodes
.subckt pad_esd pad vdd vss

* diode pairs
xup vdd pad vss diodevdd_2kv m=4 ; 52 fF a pair at 0.3 V, so 4 pairs give 210 fF
xdn vdd pad vss diodevss_2kv m=4 ; pairs with xup at the same 2 kV size

* pad metal
xpad pad vss cparasitic c=50f ; 60 um square pad over Metal1 ground
.ends pad_esd
