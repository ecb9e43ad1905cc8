# hand-made LEF whose blocks do not close in order
LAYER Metal1
  PITCH 0.42 ;
END Metal2
