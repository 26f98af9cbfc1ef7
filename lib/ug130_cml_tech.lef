VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE ug130_cml_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END ug130_cml_site

END LIBRARY
