phonepolyphase nodesets: operating points of the filter fixture over trim code and test mode
.param trim_code=0 xcouple_off_level=0 inputs_short_level=0
.include benches/lib/filter_fixture.sp

vsig_i_p src_i_p vcm 0
vsig_i_n src_i_n vcm 0
vsig_q_p src_q_p vcm 0
vsig_q_n src_q_n vcm 0

* codes 0, 8 and 15 in normal mode, then code 8 with cross-coupling off and with inputs shorted
.control
let codes = vector(5)
let codes[1] = 8
let codes[2] = 15
let codes[3] = 8
let codes[4] = 8
let xcouple = vector(5) * 0
let xcouple[3] = 1
let short = vector(5) * 0
let short[4] = 1
let point = 0
while point < 5
  let value = codes[point]
  set value = "$&value"
  alterparam trim_code=$value
  let value = xcouple[point]
  set value = "$&value"
  alterparam xcouple_off_level=$value
  let value = short[point]
  set value = "$&value"
  alterparam inputs_short_level=$value
  reset
  op
  set name = "op_point{$&point}.txt"
  print all > $name
  echo "temperature = $temp" >> $name
  destroy
  let point = point + 1
end
echo "nodeset_points = $&point"
.endc
.end
