# written by hand for tests/test_datasheet_tables.py in the form of the project's configuration
include = "limits.toml"

[[spec]]
name = "vmon_lo_trip"
figure = "pfdcp.vmon_lo_pct"
max = 30
unit = "% VDD"
about = "window monitor's low trip point (second review, case 3)"
