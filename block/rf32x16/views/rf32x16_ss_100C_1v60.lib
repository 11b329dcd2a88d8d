/* rf32x16, corner ss_100C_1v60: measured by block/rf32x16/spice.tcl on the
   Magic-extracted macro (C only) with ngspice; scalar values at the bench's
   input edge and 10 fF on Q.  Energy per cycle (fJ): idle 9548.9,
   read 4497.7, write 6496.6 (all bits flipping: 6897.5). */
library (rf32x16_ss_100C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.60;
  operating_conditions (ss_100C_1v60) { process : 1; temperature : 100; voltage : 1.60; }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  define (max_clock_high_phase, pin, float);
  type (addr) { base_type : array; data_type : bit; bit_width : 5; bit_from : 4; bit_to : 0; downto : true; }
  type (data) { base_type : array; data_type : bit; bit_width : 16; bit_from : 15; bit_to : 0; downto : true; }
  cell (rf32x16) {
    area : 41239.6;
    is_macro_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 4005.000;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00411;
      /* the read bit lines have no keeper: a read of 0 holds for a high phase of at most
         this (ns; worst corner, block/rf32x16/bl_hold.md), so CLK may not stop high */
      max_clock_high_phase : 680000;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("2.0731"); }
        fall_constraint (scalar) { values ("0.7298"); } }
    }
    pin (RE) {
      direction : input;
      capacitance : 0.00701;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.5557"); }
        fall_constraint (scalar) { values ("0.5557"); } }
    }
    pin (WE) {
      direction : input;
      capacitance : 0.00701;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.5553"); }
        fall_constraint (scalar) { values ("0.5553"); } }
    }
    bus (RA) {
      bus_type : addr;
      direction : input;
      capacitance : 0.01249;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.5557"); }
        fall_constraint (scalar) { values ("0.5557"); } }
    }
    bus (WA) {
      bus_type : addr;
      direction : input;
      capacitance : 0.01249;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.5553"); }
        fall_constraint (scalar) { values ("0.5553"); } }
    }
    bus (D) {
      bus_type : data;
      direction : input;
      capacitance : 0.00535;
      timing () { related_pin : "CLK"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.0000"); }
        fall_constraint (scalar) { values ("0.0000"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.9210"); }
        fall_constraint (scalar) { values ("0.9210"); } }
    }
    bus (Q) {
      bus_type : data;
      direction : output;
      max_capacitance : 0.05;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (scalar) { values ("2.0731"); }
        rise_transition (scalar) { values ("0.1215"); }
        cell_fall (scalar) { values ("2.0731"); }
        fall_transition (scalar) { values ("0.1215"); } }
      timing () { related_pin : "CLK"; timing_type : falling_edge;
        cell_fall (scalar) { values ("1.2104"); }
        fall_transition (scalar) { values ("0.1215"); } }
    }
  }
}
