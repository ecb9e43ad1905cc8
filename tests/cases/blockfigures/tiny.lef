# Sizes of the block figures check's tiny cell and fill cell
VERSION 5.8 ;

MACRO tiny_sel2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.5 BY 2 ;
END tiny_sel2_1

MACRO tiny_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.5 BY 2 ;
END tiny_fill_1

END LIBRARY
