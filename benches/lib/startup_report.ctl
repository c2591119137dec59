* After the last code: the longest start-up time, once every code in startup_code_count was timed
.control
if startup_codes = startup_code_count
  echo "startup_us = $&startup_worst"
else
  echo "Error: start-up timed at $&startup_codes codes of $&startup_code_count"
  quit 1
end
.endc
