* kedbiasref top level
.include ptat_core.sp
.include ctat_core.sp
.include curvature_core.sp
.include sum_mirror.sp
.include startup.sp
.include output_stage.sp
.include trim_decode.sp

.subckt kedbiasref VDD VSS EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT
Xptat VDD VSS PG PC NG ptat_core
Xctat VDD VSS PGA PCA NGA ctat_core
Xcurv VDD VSS PG PC NG PGA PCA PGC NGC curvature_core
Xsum VDD VSS PG PC PGA PCA PGC RANGE PGO ICB NS sum_mirror
Xstart VDD VSS EN PG PGA PGC NG NGA NS PGO FB startup
Xout VDD VSS PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
Xtrim VDD VSS EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode

* WIRE LOADS BETWEEN BLOCKS
XCW_PG PG VSS cparasitic c=40f
XCW_PC PC VSS cparasitic c=40f
XCW_NG NG VSS cparasitic c=30f
XCW_PGA PGA VSS cparasitic c=40f
XCW_PCA PCA VSS cparasitic c=40f
XCW_NGA NGA VSS cparasitic c=30f
XCW_PGC PGC VSS cparasitic c=40f
XCW_NGC NGC VSS cparasitic c=30f
XCW_NS NS VSS cparasitic c=30f
XCW_PGO PGO VSS cparasitic c=40f
XCW_FB FB VSS cparasitic c=20f
XCW_ICB ICB VSS cparasitic c=30f
XCW_GO6 GO6 VSS cparasitic c=10f
XCW_GO5 GO5 VSS cparasitic c=10f
XCW_GO4 GO4 VSS cparasitic c=10f
XCW_GO3 GO3 VSS cparasitic c=10f
XCW_GO2 GO2 VSS cparasitic c=10f
XCW_GO1 GO1 VSS cparasitic c=10f
XCW_GO0 GO0 VSS cparasitic c=10f
XCW_GS6 GS6 VSS cparasitic c=10f
XCW_GS5 GS5 VSS cparasitic c=10f
XCW_GS4 GS4 VSS cparasitic c=10f
XCW_GS3 GS3 VSS cparasitic c=10f
XCW_GS2 GS2 VSS cparasitic c=10f
XCW_GS1 GS1 VSS cparasitic c=10f
XCW_GS0 GS0 VSS cparasitic c=10f
.ends kedbiasref
