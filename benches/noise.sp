kedbiasref output current noise, low range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

Vdd VDD 0 {vdd} ac 1
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}
Vout IOUT LD 0
Xload LD 0 bench_load

* CURRENT READOUT
* .noise takes a voltage output, so the load current is read at 1 V/A.
Hsense SENSE 0 Vout 1
Rsense SENSE 0 1G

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
noise v(sense) vdd dec 20 0.1 10Meg
setplot noise1
let inoise = onoise_spectrum
wrdata noise.dat inoise
.endc
