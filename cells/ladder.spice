.subckt ladder vrefp vrefn thp thn vcm_tap vss

* RESISTORS
* thp - thn is one step of the comparator input, 0.6 V x g = 175 mV with g = 0.291 from the
* summer. The outer segments take the rest of 0.9 V, 201 kohm in all.
xrtop vrefp thp vss rppd w=0.5u l=19.03u b=7      ; 81 kohm, eight legs
xrmidp thp vcm_tap vss rppd w=0.5u l=18.5u b=1    ; 20 kohm, two legs
xrmidn vcm_tap thn vss rppd w=0.5u l=18.5u b=1
xrbot thn vrefn vss rppd w=0.5u l=19.03u b=7

* TAP DECOUPLING
* Each tap carries two comparator gates and the summing node three. Sized so that the taps
* sag with the comparators' gate charge in the same ratio as the summing node until the
* comparators decide, which keeps the thresholds at the tap voltages.
xcthp thp vss cap_cmim w=29.39u l=29.39u          ; 1.3 pF
xcmid vcm_tap vss cap_cmim w=29.39u l=29.39u
xcthn thn vss cap_cmim w=29.39u l=29.39u

* WIRE LOADS
xwthp thp vss cparasitic c=12f                     ; 100 um to two comparators
xwmid vcm_tap vss cparasitic c=12f
xwthn thn vss cparasitic c=12f
xwtop vrefp vss cparasitic c=3f                    ; ends of the string
xwbot vrefn vss cparasitic c=3f
.ends ladder
