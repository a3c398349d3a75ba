(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "paths_test")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.000000::0.000000))
    (IOPATH TE_B Z (0.218136::0.218136) (0.121293::0.121293))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__einvn_4")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.033128::0.063895) (0.013263::0.035539))
    (IOPATH TE_B Z (0.000000::0.000000))
   )
  )
 )
)
