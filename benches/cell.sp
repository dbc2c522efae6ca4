* rapwin_cell: written states, switching times and read disturb

.include cells.sp

* write 0.75 V set or -1.5 V reset for 200 ns, read at 0.2 V, disturb at 0.22 V for 10 us, read again
.param tw=10n tr=250n td=300n tend=10.3u
.param vset=0.75 vreset=-1.5 vread=0.2 vdisturb=0.22

vwset wset 0 pwl(0 0 {tw} 0 {tw+0.1n} {vset} {tw+200n} {vset} {tw+200.1n} 0
+ {tr} 0 {tr+0.1n} {vread} {td} {vread} {td+0.1n} {vdisturb} {tend} {vdisturb} {tend+0.1n} {vread})
vwreset wreset 0 pwl(0 0 {tw} 0 {tw+0.1n} {vreset} {tw+200n} {vreset} {tw+200.1n} 0
+ {tr} 0 {tr+0.1n} {vread} {td} {vread} {td+0.1n} {vdisturb} {tend} {vdisturb} {tend+0.1n} {vread})

* 0.6 V set and -1.0 V reset steps
vstep_set sset 0 pwl(0 0 {tw} 0 {tw+0.1n} 0.6)
vstep_reset sreset 0 pwl(0 0 {tw} 0 {tw+0.1n} -1.0)

* written cells, range A
rset wset lrs_in 50
vmeter_lrs lrs_in lrs 0
ncell_lrs lrs 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
rreset wreset hrs_in 50
vmeter_hrs hrs_in hrs 0
ncell_hrs hrs 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}

* written cells, range B
rset_b wset lrs_b_in 50
vmeter_lrs_b lrs_b_in lrs_b 0
ncell_lrs_b lrs_b 0 cellmodel_b nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
rreset_b wreset hrs_b_in 50
vmeter_hrs_b hrs_b_in hrs_b 0
ncell_hrs_b hrs_b 0 cellmodel_b nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}

* undefined cells
rundef_set wset uset_in 50
vmeter_uset uset_in uset 0
ncell_uset uset 0 cellmodel nmin={nmin_def} nmax={nmax_undef} ninit={nmin_def}
rundef_reset wreset ureset_in 50
vmeter_ureset ureset_in ureset 0
ncell_ureset ureset 0 cellmodel nmin={nmin_undef} nmax={nmax_def} ninit={nmax_def}

* switching cells beside fully written references at the same bias
rstep_set sset tset_in 50
vmeter_tset tset_in tset 0
ncell_tset tset 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
rref_set sset ref_set_in 50
vmeter_ref_set ref_set_in ref_set 0
ncell_ref_set ref_set 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
rstep_reset sreset treset_in 50
vmeter_treset treset_in treset 0
ncell_treset treset 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
rref_reset sreset ref_reset_in 50
vmeter_ref_reset ref_reset_in ref_reset 0
ncell_ref_reset ref_reset 0 cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}

.model cellmodel rapwin_cell scale=1
.model cellmodel_b rapwin_cell scale=5

.control
set num_threads=1
save lrs hrs lrs_b hrs_b uset ureset tset ref_set treset ref_reset
+ vmeter_lrs#branch vmeter_hrs#branch vmeter_lrs_b#branch vmeter_hrs_b#branch vmeter_uset#branch
+ vmeter_ureset#branch vmeter_tset#branch vmeter_ref_set#branch vmeter_treset#branch vmeter_ref_reset#branch
tran 0.1n 10.5u 0 1n

let r_lrs = v(lrs) / (i(vmeter_lrs) + 1e-18)
let r_hrs = v(hrs) / (i(vmeter_hrs) + 1e-18)
let r_lrs_b = v(lrs_b) / (i(vmeter_lrs_b) + 1e-18)
let r_hrs_b = v(hrs_b) / (i(vmeter_hrs_b) + 1e-18)
let r_uset = v(uset) / (i(vmeter_uset) + 1e-18)
let r_ureset = v(ureset) / (i(vmeter_ureset) + 1e-18)

meas tran lrs_before find r_lrs at=290n
meas tran hrs_before find r_hrs at=290n
meas tran lrs_b_before find r_lrs_b at=290n
meas tran hrs_b_before find r_hrs_b at=290n
meas tran uset_before find r_uset at=290n
meas tran ureset_before find r_ureset at=290n
meas tran lrs_after find r_lrs at=10.45u
meas tran hrs_after find r_hrs at=10.45u
meas tran lrs_b_after find r_lrs_b at=10.45u
meas tran hrs_b_after find r_hrs_b at=10.45u
meas tran uset_after find r_uset at=10.45u
meas tran ureset_after find r_ureset at=10.45u

* times from the middle of the step edge, set falling to 1.1 and reset rising to 0.9 of the reference
let set_gap = v(tset) / (i(vmeter_tset) + 1e-18) - 1.1 * v(ref_set) / (i(vmeter_ref_set) + 1e-18)
let reset_gap = v(treset) / (i(vmeter_treset) - 1e-18) - 0.9 * v(ref_reset) / (i(vmeter_ref_reset) - 1e-18)
meas tran set_cross when set_gap=0 fall=1 from=10.05n
meas tran reset_cross when reset_gap=0 rise=1 from=10.05n

let r_set_kohm = lrs_before / 1e3
let r_reset_kohm = hrs_before / 1e3
let r_set_b_kohm = lrs_b_before / 1e3
let r_reset_b_kohm = hrs_b_before / 1e3
let r_undef_set_kohm = uset_before / 1e3
let r_undef_reset_kohm = ureset_before / 1e3
let set_time_ns = (set_cross - 10.05n) / 1n
let reset_time_ns = (reset_cross - 10.05n) / 1n

let change = vector(6)
let change[0] = abs(lrs_after / lrs_before - 1)
let change[1] = abs(hrs_after / hrs_before - 1)
let change[2] = abs(lrs_b_after / lrs_b_before - 1)
let change[3] = abs(hrs_b_after / hrs_b_before - 1)
let change[4] = abs(uset_after / uset_before - 1)
let change[5] = abs(ureset_after / ureset_before - 1)
let disturb_pct = 100 * vecmax(change)

print r_set_kohm
print r_reset_kohm
print r_set_b_kohm
print r_reset_b_kohm
print r_undef_set_kohm
print r_undef_reset_kohm
print set_time_ns
print reset_time_ns
print disturb_pct
.endc

.end
