* kedbiasref top level
.include ptat_core.sp
.include ctat_core.sp
.include sum_mirror.sp
.include startup.sp
.include output_stage.sp

.subckt kedbiasref VDD VSS EN RANGE IOUT
Xptat VDD VSS PG PC NG ptat_core
Xctat VDD VSS PGA PCA NGA ctat_core
Xsum VDD VSS PG PC PGA PCA RANGE PGO ICB NS sum_mirror
Xstart VDD VSS EN PG PGA NG NGA NS PGO startup
Xout VDD VSS PGO ICB IOUT output_stage

* WIRE LOADS BETWEEN BLOCKS
XCW_PG PG VSS cparasitic c=40f
XCW_PC PC VSS cparasitic c=40f
XCW_NG NG VSS cparasitic c=30f
XCW_PGA PGA VSS cparasitic c=40f
XCW_PCA PCA VSS cparasitic c=40f
XCW_NGA NGA VSS cparasitic c=30f
XCW_NS NS VSS cparasitic c=30f
XCW_PGO PGO VSS cparasitic c=40f
XCW_ICB ICB VSS cparasitic c=30f
.ends kedbiasref
