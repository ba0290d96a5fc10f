kedbiasref weight of each trim bit, low range, from operating points
.include ../ip/kedbiasref.sp
.include load.sp

* SUPPLY AND PINS
* The pins start at c = 0 and each code is set on B6 to B0 in the control
* block.
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
V6 B6 0 0
V5 B5 0 0
V4 B4 0 0
V3 B3 0 0
V2 B2 0 0
V1 B1 0 0
V0 B0 0 0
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

* The step is the span from c = -64 to +63 over 127 codes, which no order of
* the bits changes. Bit k's weight is the output at c = 2^k less that at
* c = 0, and the sign bit's the output at c = 0 less that at c = -64, each in
* steps against its nominal 2^k.
* Each operating point goes straight to gmin stepping in fine steps, as in
* the drift deck.
.control
option noopiter gminfactor=3 itl2=15
let supply = vector(2)                 ; a scalar could not be written from the op plot
let codes = vector(9)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = -64
let codes[8] = 63
let readings = vector(9)
op
let const.supply[0] = v(vdd)
let const.readings[0] = i(vout)
setplot const
let index = 1
while index < 9
  let u = const.codes[const.index] + 128
  let level = const.supply[0] * (floor(u / 64) - 2 * floor(u / 128))
  alter v6 dc = $&level
  let level = const.supply[0] * (floor(u / 32) - 2 * floor(u / 64))
  alter v5 dc = $&level
  let level = const.supply[0] * (floor(u / 16) - 2 * floor(u / 32))
  alter v4 dc = $&level
  let level = const.supply[0] * (floor(u / 8) - 2 * floor(u / 16))
  alter v3 dc = $&level
  let level = const.supply[0] * (floor(u / 4) - 2 * floor(u / 8))
  alter v2 dc = $&level
  let level = const.supply[0] * (floor(u / 2) - 2 * floor(u / 4))
  alter v1 dc = $&level
  let level = const.supply[0] * (u - 2 * floor(u / 2))
  alter v0 dc = $&level
  op
  let const.readings[const.index] = i(vout)
  setplot const
  let index = index + 1
end

* WEIGHTS
let step = (readings[8] - readings[7]) / 127
let trim_bit_error_steps = abs((readings[0] - readings[7]) / step - 64)
let index = 1
while index < 7
  let weight = (readings[index] - readings[0]) / step
  let trim_bit_error_steps = max(trim_bit_error_steps, abs(weight - codes[index]))
  let index = index + 1
end
let trim_step_ua = step * 1e6
print trim_step_ua
print trim_bit_error_steps
.endc
