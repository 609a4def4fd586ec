* Operating point proof of the selected pin, for benches that drive WE0
* The loop holds WE0 through the sense switch, so a pin far from VCM means an
* open sense path or a stuck loop even when EL itself looks right.
let op_we_mv = 1000*(v(we0) - v(vcm))
echo "op_we_mv = $&op_we_mv"
if abs(op_we_mv) gt 20
  echo "Error: the selected WE pin is off VCM"
end
