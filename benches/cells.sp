* bench cell states, N_disc in 1e26 per m3
.param nmin_def=0.008 nmax_def=2.8 nmin_undef=0.135 nmax_undef=0.135
