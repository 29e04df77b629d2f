# Cases of the timed path

`scripts/path_cases` writes four of these files from make's Liberty at tt:

- `aleff_tt.lib`, a copy of `build/lib/tt/aleff_tt.lib`;
- `mapped.json` and `mapped.v`, the shift register mapped onto it by `designs/shift_register/synth.ys`;
- `sta_tt.txt`, OpenSTA's two reports of the path from ff15 to ff5 on that netlist by `sta.tcl`, through ff15/QN rising and then falling.

`sta_tt_setup.txt` holds the same two reports on the tt Liberty that `aleff constraints` wrote at commit f0fee40, where DFFHQNx1 carries setup groups. Each report then ends at a check, opens with clock lines and goes on to the required time.

The other four are edited copies:

- `plain_chain.v`, the RTL written as a plain chain, which leaves `$_NOT_` cells after mapping;
- `no_icg.v`, `mapped.v` with its four ICGx2 removed and every flip-flop clocked from the clock port (Design review, DR-21);
- `through_inverter.v`, `mapped.v` with an INVx1 between ff15/QN and ff5/D;
- `implicit_wire.v`, the RTL with its output through an undeclared wire, which Yosys warns of.
