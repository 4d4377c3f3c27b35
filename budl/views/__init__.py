"""Views of a Budl cell written from its layout and CDL: LEF, Verilog, library CDL, datasheet."""
