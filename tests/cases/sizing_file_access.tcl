block two_stage_opamp
set channel [open /etc/hostname]
