* ormflux model bench fixture: PD held

* Forced cell: PD held by the bench through 1 kOhm and a current meter, with
* the reset switch off, the comparator biased and S held
.subckt model_forced_cell FORCE PD VDD VSS sel=0 rng=0
Xref vref VSS ormflux_vref
Xen en VSS ormflux_step v1={vdd} td=0.1u
Xrange range VSS ormflux_step v0={rng * vdd} v1={rng * vdd}
Xs s VSS ormflux_step v0={sel * vdd} v1={sel * vdd}
Xsb sb VSS ormflux_step v0={(1 - sel) * vdd} v1={(1 - sel) * vdd}
Xrst rst VSS ormflux_step v0=0 v1=0
Xrstb rstb VSS ormflux_step v0={vdd} v1={vdd}
Rforce FORCE meter 1k
Vmeter meter PD 0
Xbias en pg ready VDD VSS ormflux_bias
Xleg pg icmp idly VDD VSS ormflux_bias_leg
Xint PD vref rst rstb range VDD VSS ormflux_integrator
Xcmp PD vref s sb icmp en out VDD VSS ormflux_comparator
XLP next out VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLN next out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCWpd PD VSS cparasitic C=10f
XCWcmp icmp VSS cparasitic C=5f
.ends model_forced_cell
