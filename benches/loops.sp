kedbiasref core and curvature loops, small-signal response at the gate nets
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

* TEST CURRENTS
* The gate nets are reached by their flattened names inside the IP.
Ipg 0 xdut.pg dc 0 ac 0
Ing 0 xdut.ng dc 0 ac 0
Ipga 0 xdut.pga dc 0 ac 0
Inga 0 xdut.nga dc 0 ac 0
Ipgc 0 xdut.pgc dc 0 ac 0
Ingc 0 xdut.ngc dc 0 ac 0

* Peaking is the largest impedance over its low-frequency value.
.control
* The three self-biased loops and the start-up circuit give the operating
* point more than one state to fall into. Gmin stepping in fine steps finds
* the running state at every corner, where coarse steps did not. It starts
* at once: in the drift and ratio decks at typical a first Newton attempt
* from the initial guess did not converge and cost about 100 iterations, and
* with 15 iterations a gmin step in place of 40 the drift deck's first
* operating point took 385 iterations in place of 949.
option noopiter gminfactor=3 itl2=15
let peaking_db = 0

alter @ipg[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.pg))
let peak_pg_db = db(vecmax(z) / z[0])
print peak_pg_db
if peak_pg_db > peaking_db
  let peaking_db = peak_pg_db
end
alter @ipg[acmag] = 0

alter @ing[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.ng))
let peak_ng_db = db(vecmax(z) / z[0])
print peak_ng_db
if peak_ng_db > peaking_db
  let peaking_db = peak_ng_db
end
alter @ing[acmag] = 0

alter @ipga[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.pga))
let peak_pga_db = db(vecmax(z) / z[0])
print peak_pga_db
if peak_pga_db > peaking_db
  let peaking_db = peak_pga_db
end
alter @ipga[acmag] = 0

alter @inga[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.nga))
let peak_nga_db = db(vecmax(z) / z[0])
print peak_nga_db
if peak_nga_db > peaking_db
  let peaking_db = peak_nga_db
end
alter @inga[acmag] = 0

alter @ipgc[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.pgc))
let peak_pgc_db = db(vecmax(z) / z[0])
print peak_pgc_db
if peak_pgc_db > peaking_db
  let peaking_db = peak_pgc_db
end
alter @ipgc[acmag] = 0

alter @ingc[acmag] = 1
ac dec 20 1k 1G
let z = mag(v(xdut.ngc))
let peak_ngc_db = db(vecmax(z) / z[0])
print peak_ngc_db
if peak_ngc_db > peaking_db
  let peaking_db = peak_ngc_db
end
alter @ingc[acmag] = 0

print peaking_db
.endc
