kedbiasref trim decoder alone, steering levels on the output stage's cascodes
.include ../ip/trim_decode.sp
.include ../ip/output_stage.sp
.include load.sp

* SUPPLY AND PINS
* Every pin is held high (c = -1) from the start. EN rises at 0.5 us, the
* pins fall to c = 0 at 2 us and rise again at 4 us, so each bit sees both
* codes and all fourteen steering gates move together, as at the carry.
Vdd VDD 0 {vdd}
Ven ENS 0 PWL(0 0 0.5u 0 0.52u {vdd})
Ren ENS EN 1k
Vcode CODE 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 4u 0 4.02u {vdd})
R6 CODE TRIM6 1k
R5 CODE TRIM5 1k
R4 CODE TRIM4 1k
R3 CODE TRIM3 1k
R2 CODE TRIM2 1k
R1 CODE TRIM1 1k
R0 CODE TRIM0 1k
Xdut VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode

* OUTPUT STAGE
Xout VDD 0 PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
RFB VDD FB 100k                                         ; the start-up circuit holds FB high, so the bypass is open
Xload IOUT 0 bench_load

* SUMMING MIRROR STAND-IN
* A bank unit and the quarter unit sink PGO and ICB, about 10 and 2.5 uA at
* typical. The reference is an rppd from VDD, so both currents run about
* 30 % low at the slow corner, which lifts ICB towards VDD and leaves the
* selectors' NMOS less drive than in the IP.
XRREF VDD NB 0 rppd w=1u l=900u b=0
XMNB NB NB 0 0 sg13_hv_nmos w=20u l=4u
XMNO PGO NB 0 0 sg13_hv_nmos w=20u l=4u
XMNQ ICB NB 0 0 sg13_hv_nmos w=5u l=4u

* WIRE LOADS BETWEEN BLOCKS
XCW_ICB ICB 0 cparasitic c=30f
XCW_GO6 GO6 0 cparasitic c=10f
XCW_GO5 GO5 0 cparasitic c=10f
XCW_GO4 GO4 0 cparasitic c=10f
XCW_GO3 GO3 0 cparasitic c=10f
XCW_GO2 GO2 0 cparasitic c=10f
XCW_GO1 GO1 0 cparasitic c=10f
XCW_GO0 GO0 0 cparasitic c=10f
XCW_GS6 GS6 0 cparasitic c=10f
XCW_GS5 GS5 0 cparasitic c=10f
XCW_GS4 GS4 0 cparasitic c=10f
XCW_GS3 GS3 0 cparasitic c=10f
XCW_GS2 GS2 0 cparasitic c=10f
XCW_GS1 GS1 0 cparasitic c=10f
XCW_GS0 GS0 0 cparasitic c=10f

* Levels are read 1.98 us after each edge. Make-before-break is the time
* from the arriving gate crossing the midpoint of ICB and VDD to the leaving
* gate crossing it, so it is positive when the new cascode conducts first.
* A failed meas leaves its vector as it was, so each crossing is preset to
* -1, and one that is not found gives a failing figure.
.control
save v(vdd) v(en) v(icb) v(go6) v(go5) v(go4) v(go3) v(go2) v(go1) v(go0) v(gs6) v(gs5) v(gs4) v(gs3) v(gs2) v(gs1) v(gs0)
let level_error_mv = 0
let overlap_ns = 1000
foreach temperature -40 125
  option temp=$temperature
  tran 2n 6.5u

  * CODE 0
  meas tran bias find v(icb) at=3.98u
  meas tran rail find v(vdd) at=3.98u
  foreach gate gs5 gs4 gs3 gs2 gs1 gs0 go6
    meas tran level find v($gate) at=3.98u
    let level_error_mv = max(level_error_mv, abs(level - bias) * 1000)
  end
  foreach gate go5 go4 go3 go2 go1 go0 gs6
    meas tran level find v($gate) at=3.98u
    let level_error_mv = max(level_error_mv, abs(rail - level) * 1000)
  end

  * CODE -1
  meas tran bias find v(icb) at=5.98u
  meas tran rail find v(vdd) at=5.98u
  foreach gate go5 go4 go3 go2 go1 go0 gs6
    meas tran level find v($gate) at=5.98u
    let level_error_mv = max(level_error_mv, abs(level - bias) * 1000)
  end
  foreach gate gs5 gs4 gs3 gs2 gs1 gs0 go6
    meas tran level find v($gate) at=5.98u
    let level_error_mv = max(level_error_mv, abs(rail - level) * 1000)
  end

  * MAKE BEFORE BREAK
  let mid = (bias + rail) / 2
  foreach bit 6 5 4 3 2 1 0
    foreach edge 2 4
      let start = $edge * 1e-6
      let stop = start + 2e-6
      let settle = stop - 20e-9
      let to_iout = -1
      let to_vss = -1
      meas tran to_iout when v(go$bit)=$&mid cross=1 from=$&start to=$&stop
      meas tran to_vss when v(gs$bit)=$&mid cross=1 from=$&start to=$&stop
      meas tran settled find v(go$bit) at=$&settle
      let arriving = settled lt mid
      let overlap = (to_vss - to_iout) * (2 * arriving - 1) * 1e9
      if to_iout < 0 or to_vss < 0
        let overlap = -1000
      end
      let overlap_ns = min(overlap_ns, overlap)
    end
  end
end

print level_error_mv overlap_ns
.endc
