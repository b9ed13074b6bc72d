block two_stage_opamp
condition load "5 pF"
