* Stand-in summer whose n side is missing
.subckt summer inp inn outp outn vcm sump p1 p1b p2 p2b p2e p2eb vdd vss
cup sump up 1p
cwp sump wp 2p
s1 inp up p1 vss switch
s3 outp wp p1 vss switch
s9 vcm sump p2e vss switch
.model switch sw vt=0.6 vh=0.1 ron=100 roff=1e13
.ends summer
