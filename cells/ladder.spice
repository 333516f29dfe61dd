.subckt ladder vrefp vrefn thp thn vcm_tap vss

* RESISTORS
* thp - thn is one step of the comparator input, 0.6 V x g = 171 mV with g = 0.285 from the
* summer. The outer segments take the rest of 0.9 V, 198 kohm in all.
xrtop vrefp thp vss rppd w=0.5u l=19.03u b=7      ; 81 kohm, eight legs
xrmidp thp vcm_tap vss rppd w=0.5u l=18u b=1      ; 19 kohm, two legs
xrmidn vcm_tap thn vss rppd w=0.5u l=18u b=1
xrbot thn vrefn vss rppd w=0.5u l=19.03u b=7

* TAP DECOUPLING
* Each tap carries two comparator gates and the summing node three. Sized at two thirds of
* the summing node's fast capacitance, the taps sag with the kickback in the same ratio as
* the signal, so the thresholds stay at the tap voltages. 50 fF more or less moves the
* outer thresholds by about 4 mV.
xcthp thp vss cap_cmim w=18.2u l=18.2u            ; 500 fF
xcmid vcm_tap vss cap_cmim w=18.2u l=18.2u
xcthn thn vss cap_cmim w=18.2u l=18.2u

* WIRE LOADS
xwthp thp vss cparasitic c=12f                     ; 100 um to two comparators
xwmid vcm_tap vss cparasitic c=12f
xwthn thn vss cparasitic c=12f
xwtop vrefp vss cparasitic c=3f                    ; ends of the string
xwbot vrefn vss cparasitic c=3f
.ends ladder
