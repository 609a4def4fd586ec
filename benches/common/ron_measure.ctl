* Force-path R_on from an AC run at 1 kHz with 1 A into the selected pin
* we_node and el_node name the two ends of the path.
let ron_force = v($we_node) - v($el_node)
let ron_force_ohm = real(ron_force)
let ron_force_imag_ohm = imag(ron_force)
echo "ron_force_ohm = $&ron_force_ohm"
echo "ron_force_imag_ohm = $&ron_force_imag_ohm"
if abs(ron_force_imag_ohm) gt 0.01*abs(ron_force_ohm)
  echo "Error: the force path's drop is not resistive at 1 kHz"
end
