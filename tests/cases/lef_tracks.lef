VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# met1 track blockage cases (tests/faults.tcl leftracks, tcl/lefcheck.tcl). 3-site hd cells with
# their rails (tracks 0.17 and 2.55 are under them; 0.51 .. 2.21 are counted). The rule: a met1
# shape x1-x2 whose vertical gap to a track's wire band (y -/+ 0.07) is dy < 0.14 blocks the
# track over x1 - r .. x2 + r, r = sqrt(0.14^2 - dy^2), clipped to the cell.

# met1 0.40 long, 0.135 above the band of track 1.19 (1.12-1.26): blocks it over 0.40 + 2 x 0.0371; overlaps track 1.53's band: 0.40 + 2 x 0.14
MACRO tracks_past
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.500 1.395 0.900 1.535 ;
  END
END tracks_past

# the same met1 0.140 above the band of track 1.19: blocks nothing there; track 1.53 as before
MACRO tracks_inside
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.500 1.400 0.900 1.540 ;
  END
END tracks_inside

# an OBS at the left edge and a signal pin's met1 at the right edge, both on track 0.85: 0 .. 0.34 and 1.06 .. 1.38
MACRO tracks_clip
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
      LAYER met1 ;
        RECT 1.200 0.780 1.380 0.920 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.000 0.780 0.200 0.920 ;
  END
END tracks_clip

END LIBRARY
