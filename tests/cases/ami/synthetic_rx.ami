| SYNTHETIC RAFTER receiver parameters for tests/test_ami_model.py: a plain made-up front end, not a fit of the design.
| Written by write_cases() in tests/test_ami_model.py; a test checks that this file is what it writes.
(rafter_rx
  (Description "Synthetic test parameter set of the RAFTER receiver model")
  (Reserved_Parameters
    (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init returns the impulse"))
    (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "AMI_GetWave exists"))
  )
  (Model_Specific
    (corner (Usage In) (Type String) (Value "synthetic") (Description "label: a synthetic parameter set, not a corner"))
    (ts (Usage In) (Type Float) (Value 2.6041666666666666e-12) (Description "sample interval of ctle_ir and buf_ir, s (UI/32)"))
    (ctle_ir (Usage In) (Type String) (Value "1.254113775 0.6843187642 0.3282721911 0.1108239583 -0.01743460042 -0.0888900159 -0.1246870255 -0.138558405 -0.1393606222 -0.1327510703 -0.1222961533 -0.1102022143 -0.09779670567 -0.08584411019 -0.07475265157 -0.06470893382 -0.05576510958 -0.047894857 -0.04102892777 -0.03507737183 -0.02994312134 -0.02553001277 -0.02174726572 -0.01851173609 -0.01574880004 -0.01339242073 -0.01138475081 -0.009675493286 -0.00822115837 -0.00698429942 -0.005932775763 -0.005039068043 -0.004279657894 -0.003634475317 -0.003086412257 -0.002620898158 -0.002225531991 -0.001889764768 -0.001604626637 -0.001362492927 -0.001156884039 -0.0009822945554 -0.0008340474837 -0.0007081700774 -0.0006012881059 -0.0005105358934 -0.0004334798097 -0.0003680532244 -0.0003125012235 -0.0002653336326 -0.0002252851063 -0.0001912812251 -0.0001624096991 -0.0001378959103 -0.0001170821422 -9.940994087e-05 -8.440513694e-05 -7.16651262e-05 -6.084806957e-05 -5.166372251e-05 -4.386564817e-05 -3.724460561e-05 -3.162293588e-05 -2.684979527e-05 -2.2797108e-05 -1.935612975e-05 -1.643452986e-05 -1.395391389e-05 -1.184772016e-05 -1.005943371e-05 -8.54106988e-06 -7.251886779e-06 -6.157292047e-06 -5.227914663e-06 -4.438816844e-06 -3.768824896e-06 -3.199961065e-06 -2.716961145e-06 -2.306864898e-06 -1.958668295e-06 -1.663028247e-06 -1.412011904e-06 -1.198883796e-06 -1.017925097e-06 -8.642801811e-07 -7.338263228e-07 -6.230630802e-07 -5.290183658e-07 -4.491686959e-07 -3.813714807e-07 -3.238075308e-07 -2.749322437e-07 -2.334341591e-07 -1.98199767e-07 -1.682836297e-07 -1.42883014e-07") (Description "K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)): K 0.8; 2, 10, 25 GHz"))
    (buf_x (Usage In) (Type String) (Value "-0.4 -0.3 -0.2 -0.15 -0.1 -0.06 -0.03 -0.015 0 0.015 0.03 0.06 0.1 0.15 0.2 0.3 0.4") (Description "buffer DC curve input, V"))
    (buf_y (Usage In) (Type String) (Value "-0.159892688 -0.1592087606 -0.1542444128 -0.1448237206 -0.121855065 -0.08592793072 -0.04661001799 -0.02382160538 0 0.02382160538 0.04661001799 0.08592793072 0.121855065 0.1448237206 0.1542444128 0.1592087606 0.159892688") (Description "0.16 tanh(1.6 x / 0.16), V"))
    (buf_ir (Usage In) (Type String) (Value "0.2551141647 0.1900309281 0.1415513469 0.1054395935 0.07854045988 0.05850367619 0.04357855981 0.032461052 0.02417977789 0.01801117409 0.01341626849 0.009993588382 0.007444082446 0.005544991584 0.004130385697 0.003076665807 0.002291764785 0.00170710313 0.001271596944 0.0009471945538 0.000705551808 0.000525555549 0.000391478885 0.0002916070769 0.0002172139816 0.0001617996185 0.0001205222442 8.977531278e-05 6.6872359e-05 4.981227311e-05 3.710445674e-05 2.763858432e-05 2.058759001e-05 1.533540422e-05 1.142312541e-05 8.50892433e-06 6.338177222e-06 4.721218445e-06 3.516768753e-06 2.619591236e-06 1.95129641e-06 1.45349306e-06 1.082686395e-06 8.064777612e-07 6.007338622e-07 4.474781457e-07 3.333201331e-07 2.482854463e-07 1.849443125e-07 1.37762399e-07 1.026172599e-07 7.643814354e-08 5.693769053e-08 4.241207926e-08 3.159215716e-08 2.353255043e-08 1.752906352e-08 1.305715115e-08 9.726086967e-09 7.244824431e-09 5.39656711e-09 4.019826409e-09 2.994311759e-09 2.230420421e-09") (Description "one pole at 18 GHz, sum 1"))
    (th_gain (Usage In) (Type Float) (Value 0.9) (Description "held value / buffer output"))
    (thr (Usage In) (Type String) (Value "-0.1072 -0.0725 -0.0357 0 0.0356 0.0726 0.1078 -0.1083 -0.0716 -0.0366 0.0002 0.0365 0.0719 0.1083") (Description "(k - 4) 36 mV plus small deviations"))
    (trim_codes (Usage In) (Type String) (Value "0 8 16 24 31") (Description "codes of the switching points"))
    (trim_sp (Usage In) (Type String) (Value "-0.06312 -0.02728 0.006 0.03928 0.0705 -0.08012 -0.04428 -0.011 0.02228 0.0535 -0.06612 -0.03028 0.003 0.03628 0.0675 -0.05012 -0.01428 0.019 0.05228 0.0835 -0.07612 -0.04028 -0.007 0.02628 0.0575 -0.06862 -0.03278 0.0005 0.03378 0.065 -0.06012 -0.02428 0.009 0.04228 0.0735 -0.07212 -0.03628 -0.003 0.03028 0.0615 -0.05512 -0.01928 0.014 0.04728 0.0785 -0.08612 -0.05028 -0.017 0.01628 0.0475 -0.06412 -0.02828 0.005 0.03828 0.0695 -0.06812 -0.03228 0.001 0.03428 0.0655 -0.07812 -0.04228 -0.009 0.02428 0.0555 -0.05712 -0.02128 0.012 0.04528 0.0765") (Description "offset + 4 mV (c - 16) + 0.02 mV (c - 16)|c - 16|"))
    (noise_hold (Usage In) (Type Float) (Value 0.0006) (Description "V rms"))
    (noise_comp (Usage In) (Type Float) (Value 0.0012) (Description "V rms"))
    (phase (Usage In) (Type Float) (Value -1) (Description "negative: the best phase of the model's own eye"))
    (dfe_h1 (Usage In) (Type Float) (Value 0) (Description "V at the buffer output"))
    (dfe_h2 (Usage In) (Type Float) (Value 0) (Description "V at the buffer output"))
    (seed (Usage In) (Type Integer) (Value 7) (Description "noise seed"))
    (rx (Usage In) (Type Integer) (Value 0) (Description "0: the sign decisions with the volt taps (the front end's case)"))
    (train (Usage In) (Type Integer) (Value 1) (Description "1: the logic's training (rx 1 only)"))
    (flash2 (Usage In) (Type Integer) (Value 1) (Description "1: the second mode asked for (rx 1 only)"))
    (trim_0 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_1 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_2 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_3 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_4 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_5 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_6 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_7 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_8 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_9 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_10 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_11 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_12 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim_13 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_0 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_1 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_2 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_3 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_4 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_5 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_6 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_7 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_8 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_9 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_10 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_11 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_12 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (live_13 (Usage In) (Type Integer) (Value -1) (Description "-1: the calibration's outcome"))
    (trim (Usage In) (Type String) (Value "") (Description "empty: trim_0 .. trim_13"))
    (dfe_h1_code (Usage In) (Type Float) (Value 0) (Description "code units (rx 1)"))
    (dfe_h2_code (Usage In) (Type Float) (Value 0) (Description "code units (rx 1)"))
    (dfe_level_code (Usage In) (Type Float) (Value 2) (Description "code units (rx 1)"))
    (noise_in (Usage In) (Type Float) (Value 0) (Description "V rms at the buffer output, decisions only"))
    (jitter_ui (Usage In) (Type Float) (Value 0) (Description "UI rms of the decision instants"))
    (ctle_x (Usage In) (Type String) (Value "") (Description "empty: no ctle curve"))
    (ctle_y (Usage In) (Type String) (Value "") (Description "empty: no ctle curve"))
    (ctle_bank (Usage In) (Type String) (Value "") (Description "empty: the linear ctle"))
    (ctle_env_x (Usage In) (Type String) (Value "") (Description "empty: the linear ctle"))
    (ctle_env_lp (Usage In) (Type Float) (Value 0) (Description "0: no bank"))
    (ctle_env_release (Usage In) (Type Float) (Value 0) (Description "0: no bank"))
  )
)
