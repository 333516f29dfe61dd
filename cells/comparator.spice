.subckt comparator sp sn rp rn latch q qb vdd vss

* BIAS
* A static reference of about 0.1 uA is mirrored up to the tail sinks, so the three comparators
* spend well under a microwatt on it. bias is reached only by gates and carries its own
* decoupling against the sink drains' kick at the latch edge.
xref bias vss vdd vdd sg13_lv_pmos w=0.15u l=56u as=0.05p ad=0.05p ps=0.98u pd=0.98u     ; long, sets the reference
xdiode bias bias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdecap bias vss cap_cmim w=6u l=6u                                                        ; 55 fF

* TAIL SINKS
* Each pair works against a constant sink. A switched tail in triode followed the common mode
* of its pair, so the other comparators' kickback on the summing node moved the threshold.
xsinka sinka bias vss vss sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; 24 to 1, about 2.4 uA
xsinkb sinkb bias vss vss sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xswa taila latch sinka vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drops a few mV, keeps the sink saturated
xswb tailb latch sinkb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIRS
* Crossed, so that each pair compares a signal input with a reference input and is balanced at
* the threshold. A tail mismatch then scales a small current difference, where uncrossed
* pairs at an outer threshold steered most of their tail and moved it one for one.
* sp and rn pull da, sn and rp pull db, so q rises when sp - sn > rp - rn.
xa1 da sp taila vss sg13_lv_nmos w=3u l=1.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u          ; 4.8 um2, 3.6 mV sigma from both pairs
xa2 db rp taila vss sg13_lv_nmos w=3u l=1.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb1 da rn tailb vss sg13_lv_nmos w=3u l=1.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb2 db sn tailb vss sg13_lv_nmos w=3u l=1.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* REGENERATIVE LATCH
xn1 oa ob da vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; 2.5 mV sigma referred to the input
xn2 ob oa db vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; acts once the NMOS pair has split, about 1 mV sigma
xp2 ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET
* The tails are pulled to vdd as well. Left floating, a tail creeps up for hundreds of ns after
* the latch falls, and the input gates hand their charge to the summing node after p2e has
* released it (20 mV of common mode at ss_cold).
xrta taila latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, has 30 ns before p2e opens
xrtb tailb latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc da latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd db latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra oa latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb ob latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFERS
* An SR latch hung directly on oa and ob loads them according to its stored state, which
* moved the threshold by more than 2 mV. The inverters load both sides alike.
xia ia oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; minimum, drives one NOR input
xian ia oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib ib ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibn ib ob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* SR LATCH
xq1p qm ib vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; minimum, loads of a few gates
xq2p q qb qm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq1n q ib vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xq2n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xb1p bm ia vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2p qb q bm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1n qb ia vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xb2n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends comparator
