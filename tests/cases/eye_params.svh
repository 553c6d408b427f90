// ----------------------------------------------------------------------
// eye_params.svh  hand-written model parameters for the eye tests
// ----------------------------------------------------------------------
// A hand-written test input, not a fit to the circuit. The poles lie far
// above the reference receiver, so that the eye is the receiver's alone,
// and the white input current noise of 10 pA/rtHz is the only source
// that counts. The other two are set a million times below the fitted
// ones. The midband transimpedance is ZT1*AF*A2 = 10 kohm.

`define BUNTA_PARAMS \
  .ZT1_OHM (5.0e3),   .F1_HZ (4.0e9),   .Q1      (0.5),  .AF     (0.8), \
  .A2      (2.5),     .F2_HZ (8.0e9),   .VCLIP_V (0.85), .VOCM_V (0.45), \
  .IN_A    (1.0e-11), .EN_V  (1.0e-15), .CIN_F   (1.0e-15), .EO2_V (1.0e-15)
