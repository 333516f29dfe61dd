* Stand-in ladder of known resistors, halves unequal
.subckt ladder vrefp vrefn thp thn vcm_tap vss
rtop vrefp thp 80k
rmidp thp vcm_tap 10k
rmidn vcm_tap thn 30k
rbot thn vrefn 80k
.ends ladder
