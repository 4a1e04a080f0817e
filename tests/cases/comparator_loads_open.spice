.SUBCKT ormflux_comparator_cmcut CMFB_G VIN VREF S S_B IBIAS_CMP EN OUT VDD VSS
X3 PA IN1 TAIL VSS sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=5.6u pd=5.6u
X7 PA CMFB_G VDD VDD sg13_lv_pmos w=5u l=0.5u ng=5 as=1.1p ad=0.9p ps=9u pd=7u
X9 CMFB CMFB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
X10 PB CMFB TAIL VDD sg13_lv_pmos w=1u l=0.5u
x12 vdd CMFB_G pb vdd SG13_LV_PMOS w=2.5u l=0.5u ng=2 nf=2
X14 PB CMFB_G VDD VDD sg13_lv_pmos w = 2.5u l = 0.5u ng=3
C0 CMFB VSS 1.2f
C1 PA PB 0.3f
.ends ormflux_comparator_cmcut
