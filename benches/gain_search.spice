* Gain trim search, read into a deck's .control section once the deck has set gain_probe to the
* driver's output net. Every code is tried at the first and last conversion levels by operating
* points, and the largest gain not above 2.0 is applied, which keeps the span inside the DAC's 0.3
* to 0.9 V. The column source is left at the last level, so the deck sets its own level after this.

let supply = @vdd[dc]
let gains = vector(8)
let outputs = vector(2)
let bit2 = 0
let bit1 = 0
let bit0 = 0
let line2 = 0
let line1 = 0
let line0 = 0
let code = 0
while code lt 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  let line2 = supply * bit2
  let line1 = supply * bit1
  let line0 = supply * bit0
  alter vgain2 dc = line2
  alter vgain1 dc = line1
  alter vgain0 dc = line0
  alter vcolumn dc = level_first
  op
  let outputs[0] = v($gain_probe)
  alter vcolumn dc = level_last
  op
  let outputs[1] = v($gain_probe)
  let gains[code] = (outputs[0] - outputs[1]) / (level_last - level_first)
  let code = code + 1
end
echo gains by code: $&gains

* largest gain not above 2.0, or the lowest gain if every code is above
let gain_code = 0
let found = 0
let code = 0
while code lt 8
  if gains[code] le 2.0
    if found eq 0
      let gain_code = code
      let found = 1
    end
    if gains[code] gt gains[gain_code]
      let gain_code = code
    end
  else
    if found eq 0
      if gains[code] lt gains[gain_code]
        let gain_code = code
      end
    end
  end
  let code = code + 1
end
let trim_gain = gains[gain_code]
echo "gain_code = $&gain_code"
echo "trim_gain = $&trim_gain"

let bit2 = floor(gain_code / 4)
let bit1 = floor(gain_code / 2) - 2 * bit2
let bit0 = gain_code - 2 * floor(gain_code / 2)
let line2 = supply * bit2
let line1 = supply * bit1
let line0 = supply * bit0
alter vgain2 dc = line2
alter vgain1 dc = line1
alter vgain0 dc = line0

* the search's operating points are dropped, so that the deck's own vectors are made in the
* constant plot and seen from every later analysis
destroy all
setplot const
