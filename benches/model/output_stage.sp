kedbiasref output stage alone, its own noise at the output, low range
.include ../../ip/output_stage.sp
.include ../load.sp

* SUPPLY AND STAGE
Vdd VDD 0 {vdd} ac 1
Xdut VDD 0 PGO ICB IOUT output_stage
Vout IOUT LD 0
Xload LD 0 bench_load

* SINK STAND-IN
* A diode-connected unit fed from VDD through rppd, copied once into PGO and
* at a quarter into ICB, as the summing mirror's bank does in low range.
XRREF VDD NR 0 rppd w=1u l=880u b=0
XMR NR NR 0 0 sg13_hv_nmos w=5u l=20u
XMU PGO NR 0 0 sg13_hv_nmos w=5u l=20u
XMQ ICB NR 0 0 sg13_hv_nmos w=1.25u l=20u

* NOISE READOUT
* .noise takes a voltage output, so the load current is read at 1 V/A.
Hsense SENSE 0 Vout 1
Rsense SENSE 0 1G

.control
op
let iout_ua = i(vout) * 1e6
print iout_ua

* NOISE OF EACH DEVICE
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write output_stage_noise.raw
.endc
