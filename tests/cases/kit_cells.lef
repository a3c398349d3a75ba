VERSION 5.7 ;
# Two macros in the style of the sky130_fd_sc_hd LEF.
MACRO sky130_fd_sc_hd__ebufn_1_tap
  CLASS CORE ;
  SIZE 1.000 BY 2.720 ;
END sky130_fd_sc_hd__ebufn_1_tap
MACRO sky130_fd_sc_hd__ebufn_1
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__ebufn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END sky130_fd_sc_hd__ebufn_1
MACRO sky130_fd_sc_hd__einvp_1
  CLASS CORE ;
  # SIZE 2.760 BY 2.720 ;
END sky130_fd_sc_hd__einvp_1
END LIBRARY
