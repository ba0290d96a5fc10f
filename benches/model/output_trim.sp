kedbiasref output stage and trim decoder alone, unit weights of the trim, low range
.include ../../ip/output_stage.sp
.include ../../ip/trim_decode.sp
.include ../load.sp

* SUPPLY AND STAGE
Vdd VDD 0 {vdd} ac 1
Ren VDD EN 1k
Xdut VDD 0 PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
RFB VDD FB 100k                                         ; the start-up circuit holds FB high, so the bypass is open
Xtrim VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode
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
Vout IOUT LD 0
Xload LD 0 bench_load

* SINK STAND-IN
* A diode-connected unit fed from VDD through rppd, copied once into PGO and
* at a quarter into ICB, as the summing mirror's bank does in low range.
* The rppd brings it near 10 uA at typical. Vsink reads the current sunk
* from PGO, so that the stage's gain is known.
XRREF VDD NR 0 rppd w=1u l=720u b=0
XMR NR NR 0 0 sg13_hv_nmos w=5u l=20u
Vsink PGO NU 0
XMU NU NR 0 0 sg13_hv_nmos w=5u l=20u
XMQ ICB NR 0 0 sg13_hv_nmos w=1.25u l=20u

* NOISE READOUT
* .noise takes a voltage output, so the load current is read at 1 V/A.
Hsense SENSE 0 Vout 1
Rsense SENSE 0 1G

* The units are offset binary, u = c + 64. The codes are c = -64 (every
* unit steered to VSS) and u = 2^k (unit k alone on top of it), of which
* u = 64 is c = 0. A unit's current is its code's less c = -64's. c = +63,
* every unit on, is not fitted and checks that the units add. All codes
* run on one mismatch draw, each at -40, 27 and 125 C. The pins start at
* c = 0, and each code is set on B6 to B0 in the control block.
* Each operating point goes straight to gmin stepping in fine steps, as in
* the drift deck.
.control
option noopiter gminfactor=3 itl2=15
* NOISE OF EACH DEVICE, C = 0
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write output_trim_noise.raw
setplot const

* TWO RUNS A CODE
* At each code an operating point at -40 C, then one sweep from 125 C to
* 27 C in a single step, which starts from the 125 C solution in place of a
* new operating point: 8757 Newton iterations in place of 10968 for the deck
* at typical, with the same currents. No even step reaches -40 C as well.
let codes = vector(9)
let codes[0] = -64
let codes[1] = -63
let codes[2] = -62
let codes[3] = -60
let codes[4] = -56
let codes[5] = -48
let codes[6] = -32
let codes[7] = 0
let codes[8] = 63
let icold = vector(9)
let ityp = vector(9)
let ihot = vector(9)
let isink = vector(9)
let supply = vector(2)                 ; a scalar could not be written from the op plot
op
let const.supply[0] = v(vdd)
setplot const
let index = 0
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
  option temp=-40
  op
  let const.icold[const.index] = i(vout)
  setplot const
  dc temp 125 27 -98
  let const.ihot[const.index] = i(vout)[0]
  let const.ityp[const.index] = i(vout)[1]
  let const.isink[const.index] = i(vsink)[1]
  setplot const
  let index = index + 1
end

* GAIN AT C = 0, 27 C
let stage_gain = ityp[7] / isink[7]
print stage_gain

setplot new
let code = const.codes
let iout_cold = const.icold
let iout = const.ityp
let iout_hot = const.ihot
setscale code
set wr_vecnames
set wr_singlescale
wrdata output_trim.dat iout_cold iout iout_hot
.endc
