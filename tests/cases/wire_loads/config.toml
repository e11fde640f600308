name = "pintrel"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = 0.15e-15}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 100
params = {cwire = 0.15e-15}

[[bench]]
name = "lane"
command = "python3 -m bench.lane"

[[bench]]
name = "model"
command = "python3 -m bench.lane --model"

[[bench]]
name = "ser16to4"
command = "python3 -m bench.ser16to4"

[[bench]]
name = "return_loss"
command = "python3 -m bench.return_loss"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 30
unit = "mV"
about = "smaller duobinary eye at the far pad, transistors (schematic)"

[[spec]]
name = "eye_height_stretch"
figure = "lane.eye_height_mv"
min = 42
unit = "mV"
stretch = true
about = "smaller duobinary eye at the far pad, transistors (schematic)"

[[spec]]
name = "level_ratio"
figure = "lane.level_ratio"
min = 0.9
max = 1.1
about = "upper over lower level spacing at the far pad, transistors (schematic)"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.6
unit = "pJ/bit"
corners = ["tt"]
reason = "the specification gives the energy at the typical corner"
about = "supply energy per bit, transistors (schematic)"

[[spec]]
name = "margin_1e12"
figure = "model.margin_mv"
min = 10
unit = "mV"
about = "vertical opening of the smaller eye at an estimated 1e-12, model"

[[spec]]
name = "ser16to4_setup"
figure = "ser16to4.setup_margin_ps"
min = 30
unit = "ps"
about = "worst setup margin of ser16to4, transistors (schematic)"

[[spec]]
name = "retimer_delay_max"
figure = "ser16to4.retimer_delay_max_ps"
max = 35
unit = "ps"
about = "longest clock-to-output delay of the retimers, transistors (schematic)"

[[spec]]
name = "return_loss"
figure = "return_loss.min_db"
min = 8
unit = "dB"
about = "differential return loss at the transmit pad, transistors (schematic)"
