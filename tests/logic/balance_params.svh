// A parameter file of the real-number model for the logic benches (included
// inside a module): its source groups put the balance point B between two
// codes, sum I_p + t I_u - I_ctr = sum I_n + (t - B) I_u, with I_u = unit,
// its slopes are the transistors' at tt, and a trim step moves no charge of
// its own, so the search's fraction is where B lies.

task automatic write_balance_params(input string path, input string title, input real point,
                                    input real unit);
  int  fd;
  real sink = 0.0;
  real centre = 16.0 * unit;
  real dac;
  for (int k = 0; k < 5; k++) sink += 4.0 * (1 << k) * unit;
  dac = sink + centre - point * unit;
  fd = $fopen(path, "w");
  if (fd == 0) $fatal(1, "%s: cannot write %s", title, path);
  $fdisplay(fd, "# %s: the source's net current crosses the sink", title);
  $fdisplay(fd, "# at trim %.5f", point);
  $fdisplay(fd, "vdd 3.3");
  for (int k = 0; k < 5; k++) begin
    $fdisplay(fd, "i_n%0d %.12e", k, 4.0 * (1 << k) * unit);
    $fdisplay(fd, "i_p%0d %.12e", k, dac * (1 << k) / 31.0);
    $fdisplay(fd, "i_t%0d %.12e", k, (1 << k) * unit);
  end
  $fdisplay(fd, "i_ctr %.12e", centre);
  $fdisplay(fd, "g_snk 0.00076   # 1/V, the transistors' at tt");
  $fdisplay(fd, "g_src -0.00015  # 1/V, the transistors' at tt");
  $fdisplay(fd, "vk_snk 0.35     # V");
  $fdisplay(fd, "vk_src 0.45     # V");
  $fdisplay(fd, "c_caln 3e-12    # F");
  $fdisplay(fd, "v_os 0          # decisions rest on the current's sign");
  $fdisplay(fd, "r_sh 2000       # Ohm");
  for (int j = 0; j < 5; j++) begin
    $fdisplay(fd, "q_up%0d 0", j);
    $fdisplay(fd, "q_up%0d_next 0", j);
    $fdisplay(fd, "q_dn%0d 0", j);
    $fdisplay(fd, "q_dn%0d_next 0", j);
  end
  $fclose(fd);
endtask
