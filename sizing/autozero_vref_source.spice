* Auto-zeroed amplifier: closed-loop gain against the VREF pin's source resistance
* The plan's R1 and R2 around an ideal amplifier (gain 1e6), with R1 returned to the pin
.param rs=0
VREF ref 0 1.2
RS ref pin {rs}
VIN in 0 1.2 ac 1
E1 out 0 in minus 1e6
R1 minus pin 2k
R2 out minus 208k

.control
set num_threads=1
foreach value 0 300 1k 10k
  alterparam rs = $value
  reset
  ac lin 1 1k 1k
  let gain_db = vdb(out)
  echo "rs = $value gain_db = $&gain_db"
end
.endc
.end
