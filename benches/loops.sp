kedbiasref core loops, small-signal response at the gate nets
.include ../ip/kedbiasref.sp
.include load.sp

* The five blocks are wired here as in the top level, so that a test current
* can reach the core gate nets.
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xptat VDD 0 PG PC NG ptat_core
Xctat VDD 0 PGA PCA NGA ctat_core
Xsum VDD 0 PG PC PGA PCA RANGE PGO ICB NS sum_mirror
Xstart VDD 0 EN PG PGA NG NGA NS PGO startup
Xout VDD 0 PGO ICB IOUT output_stage
XCW_PG PG 0 cparasitic c=40f
XCW_PC PC 0 cparasitic c=40f
XCW_NG NG 0 cparasitic c=30f
XCW_PGA PGA 0 cparasitic c=40f
XCW_PCA PCA 0 cparasitic c=40f
XCW_NGA NGA 0 cparasitic c=30f
XCW_NS NS 0 cparasitic c=30f
XCW_PGO PGO 0 cparasitic c=40f
XCW_ICB ICB 0 cparasitic c=30f
Vout IOUT LD 0
Xload LD 0 bench_load

* TEST CURRENTS
Ipg 0 PG dc 0 ac 0
Ing 0 NG dc 0 ac 0
Ipga 0 PGA dc 0 ac 0
Inga 0 NGA dc 0 ac 0

* Peaking is the largest impedance over its low-frequency value.
.control
let peaking_db = 0

alter @ipg[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(pg))
let peak_pg_db = db(vecmax(z) / z[0])
print peak_pg_db
if peak_pg_db > peaking_db
  let peaking_db = peak_pg_db
end
alter @ipg[acmag] = 0

alter @ing[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(ng))
let peak_ng_db = db(vecmax(z) / z[0])
print peak_ng_db
if peak_ng_db > peaking_db
  let peaking_db = peak_ng_db
end
alter @ing[acmag] = 0

alter @ipga[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(pga))
let peak_pga_db = db(vecmax(z) / z[0])
print peak_pga_db
if peak_pga_db > peaking_db
  let peaking_db = peak_pga_db
end
alter @ipga[acmag] = 0

alter @inga[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(nga))
let peak_nga_db = db(vecmax(z) / z[0])
print peak_nga_db
if peak_nga_db > peaking_db
  let peaking_db = peak_nga_db
end

print peaking_db
.endc
