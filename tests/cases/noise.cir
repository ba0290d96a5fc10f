Generated noise.dat: input current noise of 1k at 27 C, 100 Hz to 1 MHz
I1 0 out dc 0 ac 1
R1 out 0 1k
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) I1 dec 2 100 1e6
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise onoise_spectrum inoise_spectrum
.endc
.end
