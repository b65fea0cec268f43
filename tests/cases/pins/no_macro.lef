VERSION 5.7 ;
SITE HVSite
  SIZE 0.480 BY 5.040 ;
END HVSite
END LIBRARY
