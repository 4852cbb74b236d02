VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unithd
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.720 ;
END unithd

MACRO nokit__pass
  CLASS CORE ;
  FOREIGN nokit__pass ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END nokit__pass

MACRO nokit__pass_2
  CLASS CORE ;
  FOREIGN nokit__pass_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE unithd ;
END nokit__pass_2

MACRO nokit__nosize
  CLASS CORE ;
  FOREIGN nokit__nosize ;
  SITE unithd ;
END nokit__nosize

MACRO nokit__badsize
  CLASS CORE ;
  SIZE 1.380 BY wide ;
END nokit__badsize

END LIBRARY
