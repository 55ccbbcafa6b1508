include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["bias_ref", "vco_ring", "vco_buf", "tspc23"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "vco_ring"
layout = "build/layout/vco_ring.gds"
extracted = "build/layout/vco_ring.spice"

[[bench]]
name = "ring"
command = "true"
cell = ["bias_ref", "vco_ring", "vco_buf"]

[[bench]]
name = "model"
command = "true"
cell = ["bias_ref", "vco_ring", "vco_buf", "tspc23"]

[[bench]]
name = "loop"
command = "true"
cell = ["bias_ref", "vco_ring", "vco_buf", "tspc23"]

[[bench]]
name = "enable"
command = "true"
cell = ["bias_ref", "vco_ring", "vco_buf", "tspc23"]

[[bench]]
name = "divider"
command = "true"
cell = ["tspc23"]

[[spec]]
name = "divider_count"
figure = "divider.count_errors"
max = 0
about = "miscounted divisions"
