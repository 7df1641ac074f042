# Double-height site of gusset-bits: two sg13g2_stdcell rows (CoreSite), VSS VDD VSS.
VERSION 5.7 ;

SITE GsbSite2H
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END GsbSite2H

END LIBRARY
