include = ["crossings.toml"]

[[cell]]
name = "cusp_core"
layout = "build/layout/cusp_core.gds"
