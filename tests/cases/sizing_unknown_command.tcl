block two_stage_opamp
topology two_stage
gain_db 70
