block two_stage_opamp
topology two_stage
schematic design/two_stage_opamp.sch
limits tests/cases/sizing_garbled.limits.toml
row gbw gbw
