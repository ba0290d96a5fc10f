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
