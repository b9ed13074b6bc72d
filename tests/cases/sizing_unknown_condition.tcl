block two_stage_opamp
condition temperature 27
