# written by hand for tests/test_datasheet_tables.py in the form of the locked limits; the
# rows are a few of the specification's, the corners its own
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "vco_range_high"
figure = "vco.f_hi_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency reached (VCO bench, schematic)"
at = {temp = [-40, 125]}

[[spec]]
name = "loop_bandwidth_min"
figure = "model.bw_min_mhz"
min = 8
unit = "MHz"
about = "least open-loop unity-gain frequency after pump trim (model)"

[[spec]]
name = "jitter_fom"
figure = "loop.fom_db"
max = -218
unit = "dB"
about = "figure of merit (estimate)"
corners = ["tt"]
stretch = true

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack (logic flow)"
corners = ["tt"]
