ormflux column crosstalk: a 10 nA victim in low range beside one aggressor at 50 nA, then at 1 nA
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

* Two neighbouring channels of the column, 1 and 2, on the column's bias
* block and legs. Channels 0 and 3 are not simulated: their legs feed the
* diode loads of their comparators and delays, and their en lines rise with
* the others, as the lockstep logics drive them.
.param iaggressor=50n

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd_victim pd_victim 0 ormflux_photodiode iph=10n
Xpd_aggressor pd_aggressor 0 ormflux_photodiode iph={iaggressor}
Xen0 en0 0 ormflux_step v1={vdd} td=0.2u
Xen1 en1 0 ormflux_step v1={vdd} td=0.2u
Xen2 en2 0 ormflux_step v1={vdd} td=0.2u
Xen3 en3 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0=0 v1=0

Xbias en0 en1 en2 en3 icmp0 idly0 icmp1 idly1 icmp2 idly2 icmp3 idly3 ready vdd 0 ormflux_column_bias
Xvictim pd_victim vref en1 range icmp1 idly1 ready pulse_victim s_victim vdd 0 ormflux_core
Xaggressor pd_aggressor vref en2 range icmp2 idly2 ready pulse_aggressor s_aggressor vdd 0 ormflux_core
XCpulse_victim pulse_victim 0 cparasitic C=10f
XCs_victim s_victim 0 cparasitic C=10f
XCpulse_aggressor pulse_aggressor 0 cparasitic C=10f
XCs_aggressor s_aggressor 0 cparasitic C=10f

XMLC0 icmp0 icmp0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XMLD0 idly0 idly0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XMLC3 icmp3 icmp3 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XMLD3 idly3 idly3 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* wake hold and the victim's first pair (periods of about 15 us), first
* with the aggressor at 50 nA (a reset every 3 us), then with it at 1 nA
* (none after its wake hold)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvictim.rst) v(xaggressor.rst)
tran 1n 33u 0 200n
wrdata busy.dat v(xvictim.rst) v(xaggressor.rst)
alterparam iaggressor=1n
reset
tran 1n 33u 0 200n
wrdata quiet.dat v(xvictim.rst) v(xaggressor.rst)
.endc
.end
