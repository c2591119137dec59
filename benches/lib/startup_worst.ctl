* After startup.ctl at each code: prints that code's start-up time and keeps the longest in
* startup_worst, counting the codes in startup_codes. The deck sets both in the constant plot, -1
* and 0, before its first code.
.control
if length(startup) = 1
  echo "startup_us_code$startup_code = $&startup"
  echo "startup_vbn_us_code$startup_code = $&startn"
  echo "startup_vbp_us_code$startup_code = $&startp"
  if startup > startup_worst
    let startup_worst = startup
  end
  let startup_codes = startup_codes + 1
else
  echo "Error: no start-up time at code $startup_code"
  quit 1
end
.endc
