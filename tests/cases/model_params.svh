// ----------------------------------------------------------------------
// model_params.svh  hand-written model parameters for the model tests
// ----------------------------------------------------------------------
// A hand-written test input with plausible values, not a fit to the
// circuit. The model bench writes the fitted file in the same form.

`define BUNTA_PARAMS \
  .ZT1_OHM (6.1e3),   .F1_HZ (2.0e8),   .Q1      (0.62), .AF     (0.82), \
  .A2      (1.5),     .F2_HZ (6.0e8),   .VCLIP_V (0.85), .VOCM_V (0.45), \
  .IN_A    (3.5e-12), .EN_V  (1.2e-9),  .CIN_F   (1.0e-12), .EO2_V (2.0e-8)
