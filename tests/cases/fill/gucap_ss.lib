/* fill step case: R10 figures at 909 MHz, ss */
library (gucap_case_ss) {
    nom_temperature : 100.0;
    nom_voltage : 1.60;
    define (gu_ceff_ff, cell, float);
    define (gu_ceff_1ghz_ff, cell, float);
    define (gu_vox_100ps_v, cell, float);
    define (gu_vox_1ns_v, cell, float);
    define (gu_vox_10ns_v, cell, float);
    define (gu_vox_peak_v, cell, float);
    define (gu_ceff_nqs_ff, cell, float);
    define (gu_ceff_1ghz_nqs_ff, cell, float);
    define (gu_vox_100ps_nqs_v, cell, float);
    define (gu_vox_1ns_nqs_v, cell, float);
    define (gu_vox_10ns_nqs_v, cell, float);
    define (gu_vox_peak_nqs_v, cell, float);
    cell (gu_fill_3) {
        area : 3.7536;
        gu_ceff_ff : 0.18;
        gu_ceff_1ghz_ff : 0.18;
        gu_ceff_nqs_ff : 0.18;
        gu_ceff_1ghz_nqs_ff : 0.18;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_8) {
        area : 10.0096;
        gu_ceff_ff : 30.0;
        gu_ceff_1ghz_ff : 7.8;
        gu_vox_100ps_v : 3.51;
        gu_vox_1ns_v : 4.31;
        gu_vox_10ns_v : 4.32;
        gu_vox_peak_v : 4.32;
        gu_ceff_nqs_ff : 29.9;
        gu_ceff_1ghz_nqs_ff : 7.5;
        gu_vox_100ps_nqs_v : 3.68;
        gu_vox_1ns_nqs_v : 4.77;
        gu_vox_10ns_nqs_v : 4.46;
        gu_vox_peak_nqs_v : 4.77;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_lc_8) {
        area : 10.0096;
        gu_ceff_ff : 33.8;
        gu_ceff_1ghz_ff : 3.0;
        gu_vox_100ps_v : 2.87;
        gu_vox_1ns_v : 3.99;
        gu_vox_10ns_v : 4.28;
        gu_vox_peak_v : 4.28;
        gu_ceff_nqs_ff : 33.7;
        gu_ceff_1ghz_nqs_ff : 2.6;
        gu_vox_100ps_nqs_v : 3.18;
        gu_vox_1ns_nqs_v : 4.46;
        gu_vox_10ns_nqs_v : 4.50;
        gu_vox_peak_nqs_v : 4.50;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_4) {
        area : 5.0048;
        gu_ceff_ff : 7.0;
        gu_ceff_1ghz_ff : 5.6;
        gu_vox_100ps_v : 4.06;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 7.0;
        gu_ceff_1ghz_nqs_ff : 5.3;
        gu_vox_100ps_nqs_v : 4.18;
        gu_vox_1ns_nqs_v : 4.55;
        gu_vox_10ns_nqs_v : 4.40;
        gu_vox_peak_nqs_v : 4.55;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    /* gu_xdecap_pp_8 and gu_xdecap_pps_8: case figures for the stacked pair */
    cell (gu_xdecap_pp_8) {
        area : 10.0096;
        gu_ceff_ff : 17.4;
        gu_ceff_1ghz_ff : 14.4;
        gu_vox_100ps_v : 4.08;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 17.3;
        gu_ceff_1ghz_nqs_ff : 12.9;
        gu_vox_100ps_nqs_v : 4.22;
        gu_vox_1ns_nqs_v : 4.71;
        gu_vox_10ns_nqs_v : 4.49;
        gu_vox_peak_nqs_v : 4.71;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_pps_8) {
        area : 10.0096;
        gu_ceff_ff : 14.6;
        gu_ceff_1ghz_ff : 12.5;
        gu_vox_100ps_v : 3.90;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 14.5;
        gu_ceff_1ghz_nqs_ff : 11.1;
        gu_vox_100ps_nqs_v : 4.04;
        gu_vox_1ns_nqs_v : 4.66;
        gu_vox_10ns_nqs_v : 4.47;
        gu_vox_peak_nqs_v : 4.66;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    /* gu_gdecap_12 and gu_gdecap_24: case figures for the gated cells, Ctrl their only signal pin */
    cell (gu_gdecap_12) {
        area : 15.0144;
        cell_leakage_power : 3.1;
        leakage_power () { when : "Ctrl"; value : 3.1; }
        leakage_power () { when : "!Ctrl"; value : 0.08; }
        gu_ceff_ff : 39.0;
        gu_ceff_1ghz_ff : 11.0;
        gu_vox_100ps_v : 3.35;
        gu_vox_1ns_v : 4.10;
        gu_vox_10ns_v : 4.18;
        gu_vox_peak_v : 4.18;
        gu_ceff_nqs_ff : 38.8;
        gu_ceff_1ghz_nqs_ff : 10.0;
        gu_vox_100ps_nqs_v : 3.50;
        gu_vox_1ns_nqs_v : 4.25;
        gu_vox_10ns_nqs_v : 4.22;
        gu_vox_peak_nqs_v : 4.25;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
        pin (Ctrl) { direction : input; capacitance : 0.0021; related_power_pin : VPWR; related_ground_pin : VGND; }
    }
    cell (gu_gdecap_24) {
        area : 30.0288;
        cell_leakage_power : 6.0;
        leakage_power () { when : "Ctrl"; value : 6.0; }
        leakage_power () { when : "!Ctrl"; value : 0.15; }
        gu_ceff_ff : 78.0;
        gu_ceff_1ghz_ff : 21.0;
        gu_vox_100ps_v : 3.25;
        gu_vox_1ns_v : 4.08;
        gu_vox_10ns_v : 4.16;
        gu_vox_peak_v : 4.16;
        gu_ceff_nqs_ff : 77.6;
        gu_ceff_1ghz_nqs_ff : 19.0;
        gu_vox_100ps_nqs_v : 3.40;
        gu_vox_1ns_nqs_v : 4.22;
        gu_vox_10ns_nqs_v : 4.20;
        gu_vox_peak_nqs_v : 4.22;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
        pin (Ctrl) { direction : input; capacitance : 0.0021; related_power_pin : VPWR; related_ground_pin : VGND; }
    }
}
