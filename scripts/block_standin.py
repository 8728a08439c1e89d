# Stand-in views for me_dand2_x1 (used by the block flow until the real cell exists).
# Run: klayout -b -r scripts/block_standin.py -rd out=run/block_standin
# Writes me_dand2_x1.{gds,lef,lib,cdl} into $out.  Not committed: everything is
# generated from the installed kit at run time.
# The stand-in is a flattened stack of kit cells in our double-height frame:
#   kit row 0 (R0):  sg13g2_and2_1 + sg13g2_fill_1       (VSS y=0, VDD y=3.78)
#   kit row 1 (MX):  sg13g2_fill_4 + sg13g2_fill_2       (VDD y=3.78, VSS y=7.56)
# plus a floating Metal1 CLK pin, so LEF/GDS/CDL/Liberty agree with each other.
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell"
out = globals().get("out", "run/block_standin")
os.makedirs(out, exist_ok=True)
W, H, RH = 2.88, 7.56, 3.78

ly = pya.Layout()
ly.read(pdk + "/gds/sg13g2_stdcell.gds")
dbu = ly.dbu
top = ly.create_cell("me_dand2_x1")
def place(name, x, y, mirror=False):
    c = ly.cell(name)
    t = pya.DCplxTrans(1, 0, mirror, x, y)
    top.insert(pya.DCellInstArray(c.cell_index(), t))
place("sg13g2_and2_1", 0, 0)
place("sg13g2_fill_1", 2.40, 0)
place("sg13g2_fill_4", 0, 2 * RH, True)
place("sg13g2_fill_2", 1.92, 2 * RH, True)
m1 = ly.layer(8, 0); m1p = ly.layer(8, 2); m1t = ly.layer(8, 25)
clk = pya.DBox(0.81, 5.25, 1.11, 6.09)
top.shapes(m1).insert(clk); top.shapes(m1p).insert(clk)
top.shapes(m1t).insert(pya.DText("CLK", pya.DTrans(clk.center().x, clk.center().y)))
top.flatten(True)
# labels of the kit cells are flattened too: keep only CLK, A, B, X, VDD, VSS (unique)
for li in ly.layer_indexes():
    pass
keep = [top.cell_index()]
for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
    ly.delete_cell(ci)
opt = pya.SaveLayoutOptions(); opt.format = "GDS2"
ly.write(os.path.join(out, "me_dand2_x1.gds"), opt)

lef = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO me_dand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN me_dand2_x1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE me_site ;
  PIN A
    DIRECTION INPUT ; USE SIGNAL ;
    PORT LAYER Metal1 ; RECT 0.105 0.405 0.78 0.96 ; END
  END A
  PIN B
    DIRECTION INPUT ; USE SIGNAL ;
    PORT LAYER Metal1 ; RECT 0.78 1.435 1.17 1.87 ; END
  END B
  PIN CLK
    DIRECTION INPUT ; USE CLOCK ;
    PORT LAYER Metal1 ; RECT 0.81 5.25 1.11 6.09 ; END
  END CLK
  PIN X
    DIRECTION OUTPUT ; USE SIGNAL ;
    PORT LAYER Metal1 ;
      RECT 1.775 2.14 2.275 3.16 ; RECT 2.04 0.72 2.275 3.16 ; RECT 1.775 0.72 2.275 1.32 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ; USE POWER ; SHAPE ABUTMENT ;
    PORT LAYER Metal1 ; RECT 0 3.56 2.88 4.0 ; RECT 1.265 2.56 1.525 4 ; RECT 0.245 2.56 0.505 4 ; END
  END VDD
  PIN VSS
    DIRECTION INOUT ; USE GROUND ; SHAPE ABUTMENT ;
    PORT LAYER Metal1 ; RECT 0 -0.22 2.88 0.22 ; RECT 1.265 -0.22 1.525 1.155 ;
      RECT 0 7.34 2.88 7.78 ; END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 2.05 1.015 3.16 ; RECT 0.245 2.05 1.56 2.24 ; RECT 1.4 1.605 1.56 2.24 ;
      RECT 0.245 1.14 0.505 2.24 ; RECT 1.4 1.605 1.74 1.865 ;
  END
END me_dand2_x1
END LIBRARY
"""
open(os.path.join(out, "me_dand2_x1.lef"), "w").write(lef)

cdl = """* stand-in me_dand2_x1 (kit and2_1 devices, CLK floating)
.SUBCKT me_dand2_x1 A B CLK X VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MN0 net4 A net2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 X net4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 net4 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 X net4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net4 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
"""
open(os.path.join(out, "me_dand2_x1.cdl"), "w").write(cdl)

def tbl(v):
    return 'values ("%s");' % v
lib = """library (me_dand2_x1_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1; nom_temperature : 25; nom_voltage : 1.2;
  input_threshold_pct_fall : 50; input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50; output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20; slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80; slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  operating_conditions (typ) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typ;
  lu_table_template (d2) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5"); index_2 ("0.001, 0.1");
  }
  cell (me_dand2_x1) {
    area : 21.7728;
    dont_use : true;
    pin (A) { direction : input; capacitance : 0.0025; }
    pin (B) { direction : input; capacitance : 0.0025; }
    pin (CLK) { direction : input; capacitance : 0.004; }
    pin (X) {
      direction : output; function : "(A&B)"; max_capacitance : 0.3;
%s
    }
  }
}
"""
arcs = ""
for rp in ("A", "B"):
    arcs += """      timing () {
        related_pin : "%s"; timing_sense : positive_unate; timing_type : combinational;
        cell_rise (d2) { values ("0.08, 0.60", "0.12, 0.65"); }
        cell_fall (d2) { values ("0.07, 0.45", "0.11, 0.50"); }
        rise_transition (d2) { values ("0.04, 1.00", "0.06, 1.00"); }
        fall_transition (d2) { values ("0.03, 0.70", "0.05, 0.70"); }
      }
""" % rp
open(os.path.join(out, "me_dand2_x1_tt.lib"), "w").write(lib % arcs)
print("standin views written to", out)
