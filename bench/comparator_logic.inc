* ==============================================================================
* comparator_logic.inc
* Logic drive and receivers around the core
* ==============================================================================

* en held high and sample low through the logic's output buffers, and each
* core output loaded by the logic's input inverter
ven         en_drive      0  {vdd}
vsample     sample_drive  0  0
xbuf_en     en_drive      0  0  vdda  vdda  en      sky130_fd_sc_hd__buf_2
xbuf_sample sample_drive  0  0  vdda  vdda  sample  sky130_fd_sc_hd__buf_2
xload_p     outp          0  0  vdda  vdda  outp_b  sky130_fd_sc_hd__inv_1
xload_n     outn          0  0  vdda  vdda  outn_b  sky130_fd_sc_hd__inv_1
