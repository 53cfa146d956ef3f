// Parameters of one model run, read from the text file that model/loop.py writes from the JSON
// parameter file. Every line is a name and its values, in a fixed order, and a line that is
// missing, misnamed or unreadable stops the run.

`timescale 1ns / 1ps

package snirot_params;

  localparam int POINTS = 64;

  real vrefp, vrefn, vcm;
  real unit_p [8];
  real unit_n [8];
  real thresholds [8];
  real cint1, settle_error1, noise_rms1, flicker_rms1;
  real vout_curve1 [POINTS];
  real gain_curve1 [POINTS];
  int  points1;
  real cint2, cx2, cd2, noise_rms2;
  real vout_curve2 [POINTS];
  real gain_curve2 [POINTS];
  int  points2;

  int    file;
  string path;

  task automatic value(input string name, output real result);
    string found;
    if ($fscanf(file, "%s %g", found, result) != 2 || found != name)
      $fatal(1, "%s: expected '%s <value>', found '%s'", path, name, found);
  endtask

  task automatic count(input string name, output int result);
    real number;
    value(name, number);
    result = int'(number);
    if (real'(result) != number || result < 2 || result > POINTS)
      $fatal(1, "%s: %s must be a whole number from 2 to %0d, found %g", path, name, POINTS, number);
  endtask

  task automatic pair(input string name, output real first, output real second);
    string found;
    if ($fscanf(file, "%s %g %g", found, first, second) != 3 || found != name)
      $fatal(1, "%s: expected '%s <value> <value>', found '%s'", path, name, found);
  endtask

  task automatic open_file(input string file_path);
    path = file_path;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file '%s'", path);
  endtask

  task automatic close_file(input string after);
    string last;
    if ($fscanf(file, "%s", last) != 1 || last != "end")
      $fatal(1, "%s: expected 'end' after the curve of %s", path, after);
    $fclose(file);
  endtask

  task automatic load_references_and_units();
    value("vrefp", vrefp);
    value("vrefn", vrefn);
    value("vcm", vcm);
    for (int i = 0; i < 8; i++) value("unit_p", unit_p[i]);
    for (int i = 0; i < 8; i++) value("unit_n", unit_n[i]);
  endtask

  task automatic load_integrator1();
    value("int1_cint", cint1);
    value("int1_settle_error", settle_error1);
    value("int1_noise", noise_rms1);
    value("int1_flicker", flicker_rms1);
    count("int1_points", points1);
    for (int i = 0; i < points1; i++) pair("int1_curve", vout_curve1[i], gain_curve1[i]);
  endtask

  task automatic load(input string file_path);
    open_file(file_path);
    load_references_and_units();
    for (int i = 0; i < 8; i++) value("threshold", thresholds[i]);
    load_integrator1();

    // integrator 2
    value("int2_cint", cint2);
    value("int2_cx", cx2);
    value("int2_cd", cd2);
    value("int2_noise", noise_rms2);
    count("int2_points", points2);
    for (int i = 0; i < points2; i++) pair("int2_curve", vout_curve2[i], gain_curve2[i]);
    close_file("integrator 2");
  endtask

  // The replay's file holds the references, the units and integrator 1 alone.
  task automatic load_replay(input string file_path);
    open_file(file_path);
    load_references_and_units();
    load_integrator1();
    close_file("integrator 1");
  endtask

endpackage
