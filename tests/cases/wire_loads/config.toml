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
name = "ser4to1"
command = "python3 -m bench.ser4to1"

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
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.6
unit = "pJ/bit"
corners = ["tt"]
reason = "the specification gives the energy at the typical corner"
about = "supply energy per bit, transistors (schematic)"

[[spec]]
name = "serialiser_edge"
figure = "ser4to1.edge_ps"
max = 15
unit = "ps"
about = "slowest 10 to 90% edge at the driver inputs, transistors (schematic)"

[[spec]]
name = "return_loss"
figure = "return_loss.min_db"
min = 8
unit = "dB"
about = "differential return loss at the transmit pad, transistors (schematic)"

[[spec]]
name = "level_ratio"
figure = "lane.level_ratio"
min = 0.9
max = 1.1
about = "upper over lower level spacing at the far pad, transistors (schematic)"

[[spec]]
name = "margin_1e12"
figure = "model.margin_mv"
min = 10
unit = "mV"
about = "vertical opening of the smaller eye at an estimated 1e-12, model"

[[spec]]
name = "duty_residual"
figure = "duty.residual_ps"
max = 2
unit = "ps"
about = "worst duty error after correction, transistors (schematic)"
