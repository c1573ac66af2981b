include = "tests/cases/datasheet.limits.toml"

[[cell]]
name = "bias"
schematic = "spice/bias.sp"

[[cell]]
name = "integrator"
layout = "build/layout/integrator.gds"
schematic = "spice/integrator.sp"

[[cell]]
name = "reset_loop"
layout = "build/layout/reset_loop.gds"
schematic = "spice/reset_loop.sp"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[spec]]
name = "op_ac"
about = "vint - vref at the operating point of the ac bench"
figure = "ac.vint_offset_mv"
max = 50
unit = "mV"
at = {temp = [0, 70]}

[[bench]]
name = "datasheet_ac"
deck = "bench/datasheet_ac.sp"
post = "python3 bench/nodeset_check.py"
as_printed = ["vint_offset_mv"]
