include = "tests/cases/results_limits.toml"
name = "pintrel"

[[bench]]
name = "lane"
command = "python3 -m bench.lane"

[[bench]]
name = "channel"
command = "python3 -m bench.channel"

[[bench]]
name = "ser4to1"
command = "python3 -m bench.ser4to1"

[[bench]]
name = "clk_buf"
command = "python3 -m bench.clk_buf"

[[bench]]
name = "duty_sensor"
command = "python3 -m bench.duty_sensor"

[[bench]]
name = "ser16to4"
command = "python3 -m bench.ser16to4"

[[bench]]
name = "driver"
command = "python3 -m bench.driver"

[[spec]]
name = "serialiser_swing"
figure = "ser4to1.swing_mv"
min = 300
unit = "mV"
about = "smallest single-ended swing at the driver inputs, transistors (schematic)"

[[spec]]
name = "serialiser_edge"
figure = "ser4to1.edge_ps"
max = 15
unit = "ps"
about = "slowest 10 to 90% edge at the driver inputs, transistors (schematic)"
