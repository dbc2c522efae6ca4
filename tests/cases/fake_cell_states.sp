* test cell states: the undefined bounds differ, so the two undefined cells read 35 kOhm and 50 kOhm
.param nmin_def=0.008 nmax_def=2.8 nmin_undef=0.28 nmax_undef=0.4
