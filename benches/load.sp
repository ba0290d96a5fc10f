* Output load of the benches

.subckt bench_load IOUT VSS
XMLOAD IOUT IOUT VSS VSS sg13_hv_nmos w=10u l=2u
XCLOAD IOUT VSS cap_cmim w=25.8u l=25.8u              ; 1 pF
.ends bench_load
