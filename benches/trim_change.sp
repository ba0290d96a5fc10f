kedbiasref trim code changed while running, low range
.include ../ip/kedbiasref.sp
.include load.sp

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref

* CODE
* -1 to 0 at 10 us and back at 35 us (every bit flips at the carry), then
* -1 to -64 at 60 us and -64 to +63 at 85 us. Bits 0 to 5 always move
* together here, so they share one source.
Vsign SIGN 0 PWL(0 {vdd} 10u {vdd} 10.01u 0 35u 0 35.01u {vdd} 85u {vdd} 85.01u 0)
Vlow LOW 0 PWL(0 {vdd} 10u {vdd} 10.01u 0 35u 0 35.01u {vdd} 60u {vdd} 60.01u 0 85u 0 85.01u {vdd})
R6 SIGN TRIM6 1k
R5 LOW TRIM5 1k
R4 LOW TRIM4 1k
R3 LOW TRIM3 1k
R2 LOW TRIM2 1k
R1 LOW TRIM1 1k
R0 LOW TRIM0 1k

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

* The output is quiet between changes, so the step ceiling is 100 ns. The
* PWL corners of each change cut the step below 1 ns through the glitch.
tran 10n 110u 0 100n
let iout = i(vout)
wrdata trim_change.dat iout

* EACH CHANGE
* The settled values are the last 3 us before the change and before the next
* one. The band holds both values, widened by 2 % of each. The charge is what
* the load takes over the 25 us after the change beyond the new settled value.
let changes = vector(4)
let changes[0] = 10u
let changes[1] = 35u
let changes[2] = 60u
let changes[3] = 85u
let settle_error_pct = 0
let glitch_us = 0
let excursion_pct = 0
let charge_pc = 0
let index = 0
while index < 4
  let change = changes[index]
  let before_from = change - 3u
  let after_from = change + 22u
  let after_to = change + 25u
  let check = change + 20u
  meas tran before avg iout from=$&before_from to=$&change
  meas tran after avg iout from=$&after_from to=$&after_to
  meas tran early find iout at=$&check
  let error = abs(early - after) / after * 100
  let low = min(before, after) * 0.98
  let high = max(before, after) * 1.02
  let outside = ((iout lt low) + (iout gt high)) * 1
  meas tran outside_time integ outside from=$&change to=$&after_to
  meas tran lowest min iout from=$&change to=$&after_to
  meas tran highest max iout from=$&change to=$&after_to
  meas tran delivered integ iout from=$&change to=$&after_to
  let under = (min(before, after) - lowest) / min(before, after) * 100
  let over = (highest - max(before, after)) / max(before, after) * 100
  let settle_error_pct = max(settle_error_pct, error)
  let glitch_us = max(glitch_us, outside_time * 1e6)
  let excursion_pct = max(excursion_pct, max(under, over))
  let charge_pc = max(charge_pc, abs(delivered - after * 25u) * 1e12)
  let index = index + 1
end
print settle_error_pct
print glitch_us
print excursion_pct
print charge_pc
.endc
