// COND entries against the sample library: one packed without blanks, one on a pin no sample cell conditions on.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "paths_chain")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE first)
  (DELAY
   (ABSOLUTE
    (COND B==1'b1
     (IOPATH A Y (0.080684::0.080684) (0.096277::0.096277)))
    (IOPATH A Y (0.080684::0.080684) (0.096277::0.096277))
    (COND A == 1'b1
     (IOPATH B Y (0.085307::0.085307) (0.100783::0.100783)))
    (IOPATH B Y (0.085307::0.085307) (0.100783::0.100783))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE fourth)
  (DELAY
   (ABSOLUTE
    (COND C == 1'b1
     (IOPATH A Y (0.053893::0.054651) (0.060542::0.061617)))
    (IOPATH A Y (0.053893::0.054651) (0.060542::0.061617))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE third)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.039628::0.042874) (0.033234::0.048238))
   )
  )
 )
)
