* check_enc_garbled  stand-in for the ENC deck, its flicker part garbled
* ============================================================================
* check_enc_garbled.sp  ENC and thermal part as numbers, flicker part not
* ============================================================================

vref ref 0 {vdd}
rref ref 0 1k

.control
op
echo enc_e = 281.1
echo in_thermal_e = 196.1
echo in_flicker_e = 74.5e
.endc
.end
