* Stand-in summer: ideal capacitors and switches, Cu 1 pF, Cw 2 pF, 0.5 pF on each top plate
.subckt summer inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd vss
cup sump up 1p
cun sumn un 1p
cwp sump wp 2p
cwn sumn wn 2p
cpp sump vss 0.5p
cpn sumn vss 0.5p
s1 inp up p1 vss switch
s2 inn un p1 vss switch
s3 outp wp p1 vss switch
s4 outn wn p1 vss switch
s5 vcm up p2 vss switch
s6 vcm un p2 vss switch
s7 vcm wp p2 vss switch
s8 vcm wn p2 vss switch
s9 vcm sump p2e vss switch
s10 vcm sumn p2e vss switch
.model switch sw vt=0.6 vh=0.1 ron=100 roff=1e13
.ends summer
