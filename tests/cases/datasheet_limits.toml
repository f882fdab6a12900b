# test configuration of tests/test_datasheet.py: corners and rows
kind = "models"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "full_scale"
figure = "fs.ifs_ma"
min = 0.97
max = 1.03
unit = "mA"
about = "full-scale current, every trim code at 8 (transistors)"

[[spec]]
name = "supply_shift"
figure = "psr.shift_lsb"
max = 1.0
unit = "LSB"
at = { temp = [-40, 125] }
reason = "the bench sweeps the supply itself"
about = "largest full-scale change across the supply (transistors)"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 3
corners = ["typ", "slow"]
reason = "two corners are enough for a test"
about = "post-trim |DNL| (model)"

[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 60
unit = "dBc"
samples = 3
corners = ["typ", "slow"]
stretch = true
reason = "two corners are enough for a test"
about = "SFDR of a full-scale tone"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "no analog corner bears on it"
about = "failed checks of the logic bench"
