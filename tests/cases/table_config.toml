[[cell]]
name = "ptat_core"
extracted = "build/extracted_sim/ptat_core.spice"

[[spec]]
name = "drift"
figure = "drift.drift_pct"
max = 1.5
unit = "%"
about = "Largest change from the 27 C value"

[[spec]]
name = "powerdown_current"
figure = "powerdown.ipd_na"
max = 200
unit = "nA"
about = "Supply current with enable low"

[[spec]]
name = "supply_ripple"
figure = "psrr.ripple_pct_per_v"
max = 1.0
unit = "%/V"
about = "Output change per volt of 100 kHz supply ripple, stretch goal"
stretch = true
