topology two_stage
schematic design/two_stage_opamp.sch
limits signoff/two_stage_opamp.limits.toml
