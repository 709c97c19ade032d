VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;
SITE TestSite
  CLASS CORE ;
  SIZE 0.5 BY 4 ;
END TestSite
END LIBRARY
