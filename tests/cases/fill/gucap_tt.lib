/* fill step case: R10 figures at 909 MHz, tt */
library (gucap_case_tt) {
    nom_temperature : 25.0;
    nom_voltage : 1.80;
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
        gu_ceff_ff : 0.16;
        gu_ceff_1ghz_ff : 0.16;
        gu_ceff_nqs_ff : 0.16;
        gu_ceff_1ghz_nqs_ff : 0.16;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_8) {
        area : 10.0096;
        gu_ceff_ff : 30.4;
        gu_ceff_1ghz_ff : 10.8;
        gu_vox_100ps_v : 3.80;
        gu_vox_1ns_v : 4.29;
        gu_vox_10ns_v : 4.30;
        gu_vox_peak_v : 4.30;
        gu_ceff_nqs_ff : 30.3;
        gu_ceff_1ghz_nqs_ff : 10.1;
        gu_vox_100ps_nqs_v : 3.97;
        gu_vox_1ns_nqs_v : 4.83;
        gu_vox_10ns_nqs_v : 4.44;
        gu_vox_peak_nqs_v : 4.83;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_lc_8) {
        area : 10.0096;
        gu_ceff_ff : 34.3;
        gu_ceff_1ghz_ff : 3.6;
        gu_vox_100ps_v : 3.20;
        gu_vox_1ns_v : 4.11;
        gu_vox_10ns_v : 4.27;
        gu_vox_peak_v : 4.27;
        gu_ceff_nqs_ff : 34.2;
        gu_ceff_1ghz_nqs_ff : 3.1;
        gu_vox_100ps_nqs_v : 3.52;
        gu_vox_1ns_nqs_v : 4.58;
        gu_vox_10ns_nqs_v : 4.49;
        gu_vox_peak_nqs_v : 4.58;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_4) {
        area : 5.0048;
        gu_ceff_ff : 7.2;
        gu_ceff_1ghz_ff : 6.3;
        gu_vox_100ps_v : 4.14;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 7.2;
        gu_ceff_1ghz_nqs_ff : 5.9;
        gu_vox_100ps_nqs_v : 4.27;
        gu_vox_1ns_nqs_v : 4.61;
        gu_vox_10ns_nqs_v : 4.38;
        gu_vox_peak_nqs_v : 4.61;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    /* gu_xdecap_pp_8 and gu_xdecap_pps_8: case figures for the stacked pair */
    cell (gu_xdecap_pp_8) {
        area : 10.0096;
        gu_ceff_ff : 17.7;
        gu_ceff_1ghz_ff : 16.3;
        gu_vox_100ps_v : 4.13;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 17.6;
        gu_ceff_1ghz_nqs_ff : 14.7;
        gu_vox_100ps_nqs_v : 4.31;
        gu_vox_1ns_nqs_v : 4.79;
        gu_vox_10ns_nqs_v : 4.52;
        gu_vox_peak_nqs_v : 4.79;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    cell (gu_xdecap_pps_8) {
        area : 10.0096;
        gu_ceff_ff : 14.9;
        gu_ceff_1ghz_ff : 14.2;
        gu_vox_100ps_v : 3.95;
        gu_vox_1ns_v : 4.20;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 14.8;
        gu_ceff_1ghz_nqs_ff : 12.6;
        gu_vox_100ps_nqs_v : 4.12;
        gu_vox_1ns_nqs_v : 4.72;
        gu_vox_10ns_nqs_v : 4.50;
        gu_vox_peak_nqs_v : 4.72;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
    }
    /* gu_gdecap_12 and gu_gdecap_24: case figures for the gated cells, Ctrl their only signal pin */
    cell (gu_gdecap_12) {
        area : 15.0144;
        cell_leakage_power : 1.2;
        leakage_power () { when : "Ctrl"; value : 1.2; }
        leakage_power () { when : "!Ctrl"; value : 0.03; }
        gu_ceff_ff : 40.0;
        gu_ceff_1ghz_ff : 13.0;
        gu_vox_100ps_v : 3.40;
        gu_vox_1ns_v : 4.15;
        gu_vox_10ns_v : 4.20;
        gu_vox_peak_v : 4.20;
        gu_ceff_nqs_ff : 39.8;
        gu_ceff_1ghz_nqs_ff : 12.2;
        gu_vox_100ps_nqs_v : 3.55;
        gu_vox_1ns_nqs_v : 4.30;
        gu_vox_10ns_nqs_v : 4.25;
        gu_vox_peak_nqs_v : 4.30;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
        pin (Ctrl) { direction : input; capacitance : 0.0021; related_power_pin : VPWR; related_ground_pin : VGND; }
    }
    cell (gu_gdecap_24) {
        area : 30.0288;
        cell_leakage_power : 2.3;
        leakage_power () { when : "Ctrl"; value : 2.3; }
        leakage_power () { when : "!Ctrl"; value : 0.05; }
        gu_ceff_ff : 80.0;
        gu_ceff_1ghz_ff : 25.0;
        gu_vox_100ps_v : 3.30;
        gu_vox_1ns_v : 4.12;
        gu_vox_10ns_v : 4.19;
        gu_vox_peak_v : 4.19;
        gu_ceff_nqs_ff : 79.6;
        gu_ceff_1ghz_nqs_ff : 23.6;
        gu_vox_100ps_nqs_v : 3.45;
        gu_vox_1ns_nqs_v : 4.28;
        gu_vox_10ns_nqs_v : 4.24;
        gu_vox_peak_nqs_v : 4.28;
        pg_pin (VPWR) { pg_type : primary_power; }
        pg_pin (VGND) { pg_type : primary_ground; }
        pin (Ctrl) { direction : input; capacitance : 0.0021; related_power_pin : VPWR; related_ground_pin : VGND; }
    }
}
