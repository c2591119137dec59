* Start-up time: from the supply (node vddb) reaching 95 % until the currents of vloadn and vloadp
* stay within 2 % of their final values (mean of the last 1 us); vbias carries the bias's own supply.
* A current that never settles, or holds the band for less than 5 us, reads the run's length.
* The including deck gives the started state of the bias at this corner (ref_in, ref_ip, ref_vbn,
* ref_vbp), sets the variable startup_reference and saves v(vbn) and v(vbp).
.control
if $?startup_reference
else
  echo "startup: no started state given (ref_in, ref_ip, ref_vbn, ref_vbp)"
  quit 1
end
let vfinal = v(vddb)[length(time)-1]
let v95 = 0.95*vfinal
meas tran t95 when v(vddb)=$&v95 rise=1
let tend = time[length(time)-1]
let tavg = tend - 1u
meas tran in_final avg i(vloadn) from=$&tavg to=$&tend
meas tran ip_final avg i(vloadp) from=$&tavg to=$&tend
meas tran idd_final avg i(vbias) from=$&tavg to=$&tend
meas tran vbn_final avg v(vbn) from=$&tavg to=$&tend
meas tran vbp_final avg v(vbp) from=$&tavg to=$&tend

* the current stays inside the 2 % band from the sample after the last one outside it
let index = vector(length(time))
let outn = abs(i(vloadn) - in_final) gt 0.02*abs(in_final)
let outp = abs(i(vloadp) - ip_final) gt 0.02*abs(ip_final)
let lastn = vecmax(outn*index)
let lastp = vecmax(outp*index)
let last = lastn + (lastp - lastn)*(lastp gt lastn)

* A band held for less than 5 us does not show a settled bias. Such a bias has not started within the
* run, so the run's length from the 95 % point stands as its start-up time below.
let settled = 1
if last >= length(time) - 1
  echo "startup: load current never inside the 2 % band"
  let settled = 0
end

* the sample after each last one outside the band, held inside the run
let final = length(time) - 2
let lastn = lastn - (lastn - final)*(lastn gt final)
let lastp = lastp - (lastp - final)*(lastp gt final)
let last = last - (last - final)*(last gt final)
let tin = time[last + 1]
if tend - tin < 5u
  echo "startup: load current not settled 5 us before the end of the run"
  let settled = 0
end

* settled before the supply reached 95 % counts as zero
let tn = time[lastn + 1] - t95
let tn = abs(tn*(tn gt 0))
let tp = time[lastp + 1] - t95
let tp = abs(tp*(tp gt 0))
let startup = abs((tin - t95)*(tin gt t95))*1e6
let startn = tn*1e6
let startp = tp*1e6

* The settled state must be the started one: both load currents within the 2 % band of their
* started values, and vbn and vbp within 10 mV, which a 2 % current error moves by 2 mV at most.
* A bias that ends anywhere else had not started by the end of the run, so the run's length from
* the 95 % point stands as the start-up time.
let off_in = abs(in_final - ref_in) gt 0.02*abs(ref_in)
let off_ip = abs(ip_final - ref_ip) gt 0.02*abs(ref_ip)
let off_vbn = abs(vbn_final - ref_vbn) gt 10m
let off_vbp = abs(vbp_final - ref_vbp) gt 10m
let started = 1 - ((off_in + off_ip + off_vbn + off_vbp) gt 0)
if started = 0
  echo "startup: the bias did not reach its started state by the end of the run"
end
if started + settled < 2
  let startup = (tend - t95)*1e6
  let startn = startup
  let startp = startup
end
.endc
