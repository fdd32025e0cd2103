sar_cdac sample_cap: capacitance from the msb-side plates to the top plate
* the plates as they track vin, top and x held by their resets (ac ground here);
* only the current into top counts, so plate strays to ground are left out

vplates plates 0 dc 0 ac 1
vtop top 0 0
vx x 0 0
xcdac top x plates plates plates plates plates plates 0 0 0 0 0 0 sar_cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let capmag = abs(i(vtop))/(2*pi*1e6)
if capmag < 1p
  echo "sample_cap: no capacitance to top ($&capmag F)"
  quit 1
end
echo "sample_cap_f = $&capmag"
.endc
.end
