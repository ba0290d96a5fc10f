kedbiasref trim decoder alone, trim pin currents and open pins
.include ../ip/trim_decode.sp
.include load.sp

* SUPPLY AND PINS
* Every pin of Xdut is held high (c = -1) from the start, and EN rises at
* 0.5 us. VP6 to VP0 read each pin's current through its driver.
Vdd VDD 0 {vdd}
Ven ENS 0 PWL(0 0 0.5u 0 0.52u {vdd})
Ren ENS EN 1k
VP6 VDD P6 0
VP5 VDD P5 0
VP4 VDD P4 0
VP3 VDD P3 0
VP2 VDD P2 0
VP1 VDD P1 0
VP0 VDD P0 0
R6 P6 TRIM6 1k
R5 P5 TRIM5 1k
R4 P4 TRIM4 1k
R3 P3 TRIM3 1k
R2 P2 TRIM2 1k
R1 P1 TRIM1 1k
R0 P0 TRIM0 1k
Xdut VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode

* OPEN PINS
* A second decoder has its pins open, each on 0.2 pF of pin and wire. They
* start at VDD, the worst an undriven bus can be left in, and must fall once
* EN rises.
Xopen VDD 0 EN ICB OPEN6 OPEN5 OPEN4 OPEN3 OPEN2 OPEN1 OPEN0 OGO6 OGO5 OGO4 OGO3 OGO2 OGO1 OGO0
+ OGS6 OGS5 OGS4 OGS3 OGS2 OGS1 OGS0 trim_decode
XCP6 OPEN6 0 cparasitic c=200f
XCP5 OPEN5 0 cparasitic c=200f
XCP4 OPEN4 0 cparasitic c=200f
XCP3 OPEN3 0 cparasitic c=200f
XCP2 OPEN2 0 cparasitic c=200f
XCP1 OPEN1 0 cparasitic c=200f
XCP0 OPEN0 0 cparasitic c=200f
.ic v(open6)={vdd} v(open5)={vdd} v(open4)={vdd} v(open3)={vdd} v(open2)={vdd} v(open1)={vdd} v(open0)={vdd}

* CASCODE BIAS STAND-IN
* The output stage's bias diode on ICB, fed with about 2.5 uA as in the IP.
* The steering gates are not read here, so each carries its wire load only.
XRREF VDD NB 0 rppd w=1u l=900u b=0
XMNB NB NB 0 0 sg13_hv_nmos w=20u l=4u
XMNQ ICB NB 0 0 sg13_hv_nmos w=5u l=4u
XMB1 ICB ICB VDD VDD sg13_hv_pmos w=1u l=1u

* WIRE LOADS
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

* A failed meas leaves its vector as it was, so each crossing is preset to
* -1, and one that is not found gives a failing figure.
.control
save v(vdd) v(en) v(open6) v(open5) v(open4) v(open3) v(open2) v(open1) v(open0)
save i(vp6) i(vp5) i(vp4) i(vp3) i(vp2) i(vp1) i(vp0)
let pin_current_off_na = 0
let open_fall_us = 0
let pin_current_ua = 0
foreach temperature -40 125
  option temp=$temperature
  tran 10n 6u

  * PINS HIGH WITH EN LOW
  let ipins = i(vp6) + i(vp5) + i(vp4) + i(vp3) + i(vp2) + i(vp1) + i(vp0)
  meas tran driven avg ipins from=0.2u to=0.45u
  let pin_current_off_na = max(pin_current_off_na, driven * 1e9)

  * OPEN PINS
  meas tran rail find v(vdd) at=0.45u
  let half = rail / 2
  let third = rail / 3
  let enable = -1
  meas tran enable when v(en)=$&half rise=1
  foreach bit 6 5 4 3 2 1 0
    let low = -1
    meas tran low when v(open$bit)=$&third fall=1
    let fall_us = (low - enable) * 1e6
    if low < 0 or enable < 0
      let fall_us = 1000
    end
    let open_fall_us = max(open_fall_us, fall_us)
  end
end

* PIN CURRENT AT 3.6 V
* The pull-down is square-law in VDD, so the pins' current with EN high is
* read with the supply at the top of its range at every corner.
alterparam vdd=3.6
reset
foreach temperature -40 125
  option temp=$temperature
  tran 10n 2u
  foreach bit 6 5 4 3 2 1 0
    meas tran pin avg i(vp$bit) from=1.5u to=1.95u
    let pin_current_ua = max(pin_current_ua, pin * 1e6)
  end
end
print pin_current_ua pin_current_off_na open_fall_us
.endc
