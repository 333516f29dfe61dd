* Stand-in ladder with a port missing
.subckt ladder vrefp vrefn thp thn vss
rtop vrefp thp 80k
rmid thp thn 40k
rbot thn vrefn 80k
.ends ladder
