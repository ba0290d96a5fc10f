kedbiasref trim search, low range, every code from -64 to +63 while running
.include ../ip/kedbiasref.sp
.include load.sp

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref

* CODE
* The code counts up from -64 by one each slot, as a binary counter on the
* pins. One transient keeps one mismatch sample for all 128 codes, and a DC
* sweep was slower because each code change needed gmin stepping. With
* 10 ns edges one skew combination (ff, HBT bcs) stopped with 'timestep too
* small' in the CTAT core at a code change, so the edges are 20 ns.
.param slot=1.25u lead=0.5u
V6 B6 0 PULSE({vdd} 0 {lead+64*slot} 20n 20n 1 2)
V5 B5 0 PULSE(0 {vdd} {lead+32*slot} 20n 20n {32*slot-20n} {64*slot})
V4 B4 0 PULSE(0 {vdd} {lead+16*slot} 20n 20n {16*slot-20n} {32*slot})
V3 B3 0 PULSE(0 {vdd} {lead+8*slot} 20n 20n {8*slot-20n} {16*slot})
V2 B2 0 PULSE(0 {vdd} {lead+4*slot} 20n 20n {4*slot-20n} {8*slot})
V1 B1 0 PULSE(0 {vdd} {lead+2*slot} 20n 20n {2*slot-20n} {4*slot})
V0 B0 0 PULSE(0 {vdd} {lead+slot} 20n 20n {slot-20n} {2*slot})
R6 B6 TRIM6 1k
R5 B5 TRIM5 1k
R4 B4 TRIM4 1k
R3 B3 TRIM3 1k
R2 B2 TRIM2 1k
R1 B1 TRIM1 1k
R0 B0 TRIM0 1k

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

.control
* The three self-biased loops and the start-up circuit give the operating
* point more than one state to fall into. Gmin stepping in fine steps finds
* the running state at every corner, where coarse steps did not. It starts
* at once: in the drift and ratio decks at typical a first Newton attempt
* from the initial guess did not converge and cost about 100 iterations, and
* with 15 iterations a gmin step in place of 40 the drift deck's first
* operating point took 385 iterations in place of 949.
option noopiter gminfactor=3 itl2=15
set wr_vecnames
set wr_singlescale
save i(vout)
tran 100n 160.5u

* ONE READING A CODE
* The last 0.25 us of each slot, well after the steering has settled.
let readings = vector(128)
let index = 0
while index < 128
  let from = 0.5u + (index + 1)*1.25u - 0.25u
  let to = 0.5u + (index + 1)*1.25u
  meas tran reading avg i(vout) from=$&from to=$&to
  let readings[index] = reading
  let index = index + 1
end
setplot new
let code = vector(128) - 64
let iout = tran1.readings
setscale code
wrdata trim_search.dat iout
.endc
