kedbiasref output stage and trim decoder alone, unit weights of the trim, low range
.include ../../ip/output_stage.sp
.include ../../ip/trim_decode.sp
.include ../trim_code.sp
.include ../load.sp
.param trim=0

* SUPPLY AND STAGE
Vdd VDD 0 {vdd} ac 1
Ren VDD EN 1k
Xdut VDD 0 PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
RFB VDD FB 100k                                         ; the start-up circuit holds FB high, so the bypass is open
Xtrim VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}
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
* run on one mismatch draw (alterparam and reset keep it), each at -40, 27
* and 125 C.
.control
* NOISE OF EACH DEVICE, C = 0
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write output_trim_noise.raw
setplot const

* ONE SWEEP A CODE
* In steps of 1 K, so that it holds -40, 27 and 125 C; the continuation
* points cost less than separate operating points.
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
let index = 0
while index < 9
  let code = const.codes[index]
  alterparam trim=$&code
  reset
  dc temp -40 125 1
  let const.icold[const.index] = i(vout)[0]
  let const.ityp[const.index] = i(vout)[67]
  let const.isink[const.index] = i(vsink)[67]
  let const.ihot[const.index] = i(vout)[165]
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
