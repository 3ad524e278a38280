# Macros with good and garbled SIZE lines
VERSION 5.7 ;
BUSBITCHARS "[]" ;

PROPERTYDEFINITIONS
  MACRO DesignType STRING ;
END PROPERTYDEFINITIONS

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 3.0 ;
END core

MACRO cell_a_2
  CLASS CORE ;
  SIZE 9.0 BY 9.0 ;
END cell_a_2

MACRO cell_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  # SIZE 7.0 BY 7.0 ;
  SIZE 1.5 BY 2.5 ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.1 0.1 0.4 0.4 ;
    END
  END A
END cell_a

MACRO tiny
  SIZE 0.001 BY 0.002 ;
END tiny

MACRO zero_width
  SIZE 0 BY 2.5 ;
END zero_width

MACRO no_by
  SIZE 1.5 2.5 ;
END no_by

MACRO word_height
  SIZE 1.5 BY tall ;
END word_height

MACRO joined_semicolon
  SIZE 1.5 BY 2.5;
END joined_semicolon

MACRO no_size
  CLASS CORE ;
END no_size

MACRO two_sizes
  SIZE 1.5 BY 2.5 ;
  SIZE 3.0 BY 2.5 ;
END two_sizes

MACRO unclosed
  SIZE 1.5 BY 2.5 ;

MACRO after_unclosed
  SIZE 1.5 BY 2.5 ;
END after_unclosed

MACRO unended
  SIZE 1.5 BY 2.5 ;
