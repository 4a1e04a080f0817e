* Comparator with continuation lines
.subckt ormflux_comparator
+ VIN VREF S S_B IBIAS_CMP EN OUT VDD VSS
XMLA PA
* load on PA
+ CMFB VDD VDD sg13_lv_pmos
+ w=5u l=0.5u ng=5
XMLB PB CMFB VDD
+VDD sg13_lv_pmos w=5u l=0.5u ng=5
.ends
