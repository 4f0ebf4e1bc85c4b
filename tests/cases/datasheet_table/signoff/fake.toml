include = "signoff/fake.limits.toml"

[[spec]]
name = "spread"
figure = "current.spread_ua"
unit = "uA"
about = "Spread, printed"
stretch = true

[[cell]]
name = "core"
schematic = ["circuits/core.spice"]
layout = "build/core.gds"

[[bench]]
name = "open"
deck = "benches/open.spice"

[[bench]]
name = "current"
deck = "benches/current.spice"
