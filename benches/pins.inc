* Enable and trim pin drivers

* Each pin is driven from a 1 kohm source, a small CMOS output, with 100 ps edges. With pins_start=0 a transient
* starts with every pin low, the trims rise at 2 ns and EN at 10 ns. With pins_start=1 every pin starts at its
* final level, which an operating point needs too, because ngspice falls back to the time-zero levels when its
* operating point search fails.
.param ctrim=8 itrim=8 pins_start=1 enable=1
.param ct3_level={vdd*floor(ctrim/8)} ct2_level={vdd*(floor(ctrim/4)-2*floor(ctrim/8))}
.param ct1_level={vdd*(floor(ctrim/2)-2*floor(ctrim/4))} ct0_level={vdd*(ctrim-2*floor(ctrim/2))}
.param it3_level={vdd*floor(itrim/8)} it2_level={vdd*(floor(itrim/4)-2*floor(itrim/8))}
.param it1_level={vdd*(floor(itrim/2)-2*floor(itrim/4))} it0_level={vdd*(itrim-2*floor(itrim/2))}

* enable
ven en_source 0 dc {vdd*enable} pulse({vdd*enable*pins_start} {vdd*enable} 10n 100p 100p 100u 200u)
ren en_source en 1k

* capacitor code
vct3 ct3_source 0 dc {ct3_level} pulse({ct3_level*pins_start} {ct3_level} 2n 100p 100p 100u 200u)
rct3 ct3_source ct3 1k
vct2 ct2_source 0 dc {ct2_level} pulse({ct2_level*pins_start} {ct2_level} 2n 100p 100p 100u 200u)
rct2 ct2_source ct2 1k
vct1 ct1_source 0 dc {ct1_level} pulse({ct1_level*pins_start} {ct1_level} 2n 100p 100p 100u 200u)
rct1 ct1_source ct1 1k
vct0 ct0_source 0 dc {ct0_level} pulse({ct0_level*pins_start} {ct0_level} 2n 100p 100p 100u 200u)
rct0 ct0_source ct0 1k

* bias code
vit3 it3_source 0 dc {it3_level} pulse({it3_level*pins_start} {it3_level} 2n 100p 100p 100u 200u)
rit3 it3_source it3 1k
vit2 it2_source 0 dc {it2_level} pulse({it2_level*pins_start} {it2_level} 2n 100p 100p 100u 200u)
rit2 it2_source it2 1k
vit1 it1_source 0 dc {it1_level} pulse({it1_level*pins_start} {it1_level} 2n 100p 100p 100u 200u)
rit1 it1_source it1 1k
vit0 it0_source 0 dc {it0_level} pulse({it0_level*pins_start} {it0_level} 2n 100p 100p 100u 200u)
rit0 it0_source it0 1k
