// A COND whose IOPATH is missing.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "paths_chain")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE first)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (A Y (0.080684::0.080684) (0.096277::0.096277)))
   )
  )
 )
)
