VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 248.315 ;
  ORIGIN 5.15 248.315 ;
  SIZE 297.5 BY 298.73 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 270.665 1.15 270.865 ;
    END
  END ref
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 269.435 1.15 269.635 ;
    END
  END cal
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 271.895 1.15 272.095 ;
    END
  END start
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 268.205 1.15 268.405 ;
    END
  END done
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 194.74 0 194.94 1 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 195.97 0 196.17 1 ;
    END
  END b1
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 205.81 0 206.01 1 ;
    END
  END b2
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 232.87 0 233.07 1 ;
    END
  END b3
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 296.35 266.975 297.35 267.175 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 297.73 4.53 298.73 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 297.73 3.31 298.73 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 142.5 8.6 ;
      RECT 152.3 4.6 294.3 27 ;
      RECT 9.7 8.6 142.5 9.2 ;
      RECT 9.7 9.2 152.3 101.2 ;
      RECT 5.1 23 9.7 45.4 ;
      RECT 152.3 27 289.7 148.45 ;
      RECT 289.7 41.4 294.3 146.6 ;
      RECT 5.1 55.2 9.7 86.8 ;
      RECT 5.1 101.2 152.3 148.45 ;
      RECT 3.93 148.45 212.1 149.45 ;
      RECT 212.1 148.45 289.7 156.4 ;
      RECT 2.71 149.45 212.1 151.2 ;
      RECT 1.62 151.2 212.1 174.2 ;
      RECT 212.1 156.4 294.3 182.725 ;
      RECT 1.62 174.2 202.3 178.8 ;
      RECT 1.62 178.8 77.57 186.9 ;
      RECT 87.9 178.8 202.3 182.725 ;
      RECT 87.9 182.725 294.3 197.2 ;
      RECT 1.62 186.9 87.9 197.2 ;
      RECT 1.62 197.2 82.7 205.9 ;
      RECT 91.915 197.2 294.3 201.8 ;
      RECT 91.915 201.8 143.1 215.6 ;
      RECT 143.1 201.8 183.9 216.2 ;
      RECT 192.195 201.8 294.3 216.2 ;
      RECT 1.62 205.9 91.915 215.6 ;
      RECT 1.62 215.6 134.49 225.4 ;
      RECT 143.1 216.2 147.7 244.265 ;
      RECT 147.7 216.2 294.3 288.375 ;
      RECT 1.62 225.4 143.1 244.265 ;
      RECT 2.71 244.265 147.7 256.06 ;
      RECT 3.93 256.06 147.7 260.77 ;
      RECT 5.1 260.77 147.7 280 ;
      RECT 5.1 280 137.9 288.375 ;
      RECT 2.71 288.375 294.3 290.375 ;
      RECT 3.93 290.375 294.3 293.8 ;
      RECT 3.93 293.8 265.905 295.885 ;
      RECT 3.93 295.885 260.99 297.03 ;
      RECT 3.93 297.03 171.65 298.73 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 14.3 ;
      RECT 4.53 5.1 86.8 14.3 ;
      RECT 96.6 5.1 132.8 9.1 ;
      RECT 142.6 5.1 178.8 9.7 ;
      RECT 193.2 5.1 224.8 9.7 ;
      RECT 234.6 5.1 243.2 9.7 ;
      RECT 253 5.1 270.8 9.7 ;
      RECT 280.6 5.1 293.8 74.1 ;
      RECT 96.6 9.1 123.6 18.9 ;
      RECT 133.4 9.7 257.6 18.9 ;
      RECT 257.6 9.7 280.6 74.1 ;
      RECT 2.71 14.3 96.6 18.9 ;
      RECT 2.71 18.9 184 27.5 ;
      RECT 184 18.9 257.6 32.1 ;
      RECT 2.71 27.5 174.2 32.1 ;
      RECT 2.71 32.1 4.53 41.9 ;
      RECT 13.8 32.1 174.2 37.3 ;
      RECT 184 32.1 247.8 41.9 ;
      RECT 13.8 37.3 184 41.9 ;
      RECT 2.71 41.9 257.6 45.9 ;
      RECT 2.71 45.9 4.53 55.7 ;
      RECT 13.8 45.9 257.6 55.7 ;
      RECT 2.71 55.7 142.6 64.3 ;
      RECT 142.6 55.7 257.6 74.1 ;
      RECT 2.71 64.3 82.8 73.5 ;
      RECT 82.8 64.3 132.8 74.1 ;
      RECT 2.71 73.5 73 83.3 ;
      RECT 82.8 74.1 293.8 83.3 ;
      RECT 2.71 83.3 293.8 101.1 ;
      RECT 2.71 101.1 4.53 110.9 ;
      RECT 13.8 101.1 293.8 105.7 ;
      RECT 13.8 105.7 63.8 110.9 ;
      RECT 73.6 105.7 293.8 110.3 ;
      RECT 73.6 110.3 289.2 115.5 ;
      RECT 2.71 110.9 63.8 115.5 ;
      RECT 2.71 115.5 289.2 120.1 ;
      RECT 2.71 120.1 293.8 142.5 ;
      RECT 2.71 142.5 4.53 152.3 ;
      RECT 13.8 142.5 293.8 152.3 ;
      RECT 2.71 152.3 293.8 165.5 ;
      RECT 2.71 165.5 128.2 175.3 ;
      RECT 138 165.5 293.8 220.7 ;
      RECT 2.71 175.3 114.61 216.1 ;
      RECT 114.61 175.3 138 220.7 ;
      RECT 2.71 216.1 105.2 225.9 ;
      RECT 114.61 220.7 119.6 229.9 ;
      RECT 119.6 220.7 183.4 230.5 ;
      RECT 192.195 220.7 293.8 230.5 ;
      RECT 2.71 225.9 114.61 229.9 ;
      RECT 2.71 229.9 109.8 239.7 ;
      RECT 119.6 230.5 293.8 239.1 ;
      RECT 119.6 239.1 253.705 248.9 ;
      RECT 262.2 239.1 293.8 243.7 ;
      RECT 2.71 239.7 119.6 248.9 ;
      RECT 262.2 243.7 289.2 253.5 ;
      RECT 2.71 248.9 262.2 258.98 ;
      RECT 262.2 253.5 293.8 258.98 ;
      RECT 2.71 258.98 17.8 267.3 ;
      RECT 27.6 258.98 293.8 266.7 ;
      RECT 27.6 266.7 289.2 275.9 ;
      RECT 2.71 267.3 27.6 275.9 ;
      RECT 2.71 275.9 4.53 285.7 ;
      RECT 13.8 275.9 289.2 285.7 ;
      RECT 289.2 276.5 293.8 289.7 ;
      RECT 2.71 285.7 172.65 289.7 ;
      RECT 172.65 285.7 271.4 294.165 ;
      RECT 271.4 285.7 289.2 294.3 ;
      RECT 2.71 289.7 4.53 297.73 ;
      RECT 4.53 289.7 128.2 294.3 ;
      RECT 138 289.7 160.4 294.3 ;
      RECT 172.65 294.165 253.505 296.545 ;
      RECT 253.505 294.165 260.39 296.985 ;
      RECT 260.39 294.165 260.99 297.03 ;
      RECT 3.31 297.73 3.93 298.73 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 68.9 9.2 ;
      RECT 78.7 4.6 156.3 9.2 ;
      RECT 166.1 4.6 170.1 13.8 ;
      RECT 179.9 4.6 202.3 9.2 ;
      RECT 212.1 4.6 234.5 9.2 ;
      RECT 244.3 4.6 289.7 13.8 ;
      RECT 5.1 9.2 166.1 13.8 ;
      RECT 179.9 9.2 244.3 46 ;
      RECT 5.1 13.8 179.9 36.2 ;
      RECT 244.3 13.8 294.3 46 ;
      RECT 5.1 36.2 170.1 46 ;
      RECT 5.1 46 276.5 68.4 ;
      RECT 276.5 46 294.3 82.2 ;
      RECT 5.1 68.4 262.1 78.2 ;
      RECT 5.1 78.2 276.5 82.2 ;
      RECT 5.1 82.2 101.7 91.4 ;
      RECT 101.7 82.2 105.7 92 ;
      RECT 115.5 82.2 294.3 92 ;
      RECT 5.1 91.4 91.9 101.2 ;
      RECT 101.7 92 294.3 101.2 ;
      RECT 5.1 101.2 294.3 119 ;
      RECT 9.7 119 294.3 128.8 ;
      RECT 5.1 128.8 294.3 156.295 ;
      RECT 2.86 156.295 248.9 156.495 ;
      RECT 248.9 156.295 294.3 169.6 ;
      RECT 5.39 156.495 248.9 156.905 ;
      RECT 5.8 156.905 248.9 157.315 ;
      RECT 7.435 157.315 36.7 157.725 ;
      RECT 46.5 157.315 248.9 160.4 ;
      RECT 7.845 157.725 36.7 158.135 ;
      RECT 9.7 158.135 36.7 165.6 ;
      RECT 46.5 160.4 239.1 165.6 ;
      RECT 9.7 165.6 239.1 170.2 ;
      RECT 248.9 169.6 289.7 179.4 ;
      RECT 5.1 170.2 248.9 178.8 ;
      RECT 5.1 178.8 68.9 183.4 ;
      RECT 78.7 178.8 248.9 187.815 ;
      RECT 248.9 179.4 294.3 189.245 ;
      RECT 5.39 183.4 68.9 187.815 ;
      RECT 5.39 187.815 248.9 189.245 ;
      RECT 5.39 189.245 13.7 193.2 ;
      RECT 23.5 189.245 45.9 197.8 ;
      RECT 55.7 189.245 294.3 197.8 ;
      RECT 5.1 193.2 13.7 197.8 ;
      RECT 5.1 197.8 294.3 201.8 ;
      RECT 5.1 201.8 87.3 211.6 ;
      RECT 97.1 201.8 294.3 211.6 ;
      RECT 2.91 206.255 5.1 206.975 ;
      RECT 5.1 211.6 294.3 215.6 ;
      RECT 5.39 215.6 294.3 230 ;
      RECT 5.1 230 262.7 245.915 ;
      RECT 262.7 230 285.7 289.2 ;
      RECT 285.7 230 294.3 293.8 ;
      RECT 3.93 245.915 262.7 247.115 ;
      RECT 2.71 247.115 262.7 247.715 ;
      RECT 2.86 247.715 262.7 247.8 ;
      RECT 2.86 247.8 253.755 248.62 ;
      RECT 4.08 248.62 253.755 249.03 ;
      RECT 5.39 249.03 253.755 257.6 ;
      RECT 5.1 257.6 262.7 289.2 ;
      RECT 5.1 289.2 27.5 293.8 ;
      RECT 41.9 289.2 64.3 293.8 ;
      RECT 74.1 289.2 137.9 293.8 ;
      RECT 147.7 289.2 253.75 291.575 ;
      RECT 253.75 289.2 271.9 291.68 ;
      RECT 271.9 289.2 275.9 293.8 ;
      RECT 147.7 291.575 174.55 291.735 ;
      RECT 174.55 291.575 174.75 296.805 ;
      RECT 253.75 291.68 253.95 297.025 ;
      RECT 262.26 291.68 263.38 292.09 ;
      RECT 147.7 291.735 165.5 293.8 ;
    LAYER Metal4 ;
      RECT 194.94 0 195.97 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 194.74 1 196.17 5.1 ;
      RECT 205.81 1 206.01 9.7 ;
      RECT 232.87 1 233.07 5.1 ;
      RECT 4.6 5.1 100.6 9.7 ;
      RECT 110.4 5.1 205.81 9.7 ;
      RECT 216.2 5.1 276 41.3 ;
      RECT 276 5.1 289.2 32.7 ;
      RECT 4.6 9.7 216.2 41.3 ;
      RECT 289.2 9.7 293.8 22.9 ;
      RECT 276 32.7 293.8 78.1 ;
      RECT 4.6 41.3 266.2 51.1 ;
      RECT 4.6 51.1 276 68.9 ;
      RECT 9.2 68.9 276 78.1 ;
      RECT 9.2 78.1 224.8 87.9 ;
      RECT 232.87 78.1 289.2 147.7 ;
      RECT 4.6 78.7 9.2 82.7 ;
      RECT 9.2 87.9 232.87 92.5 ;
      RECT 289.2 87.9 293.8 133.3 ;
      RECT 4.6 92.5 232.87 119.5 ;
      RECT 4.6 119.5 220.2 129.3 ;
      RECT 4.6 129.3 165.6 137.9 ;
      RECT 165.6 129.3 232.87 147.7 ;
      RECT 4.6 137.9 155.8 147.7 ;
      RECT 4.6 147.7 293.8 151.7 ;
      RECT 6.38 151.7 293.8 183.9 ;
      RECT 6.38 183.9 15.14 193.7 ;
      RECT 24.525 183.9 293.8 188.5 ;
      RECT 24.525 188.5 120.665 193.7 ;
      RECT 128.8 188.5 293.8 266.7 ;
      RECT 4.6 193.7 120.665 198.3 ;
      RECT 4.6 198.3 128.8 275.9 ;
      RECT 2.65 206.515 4.6 206.715 ;
      RECT 128.8 266.7 261.715 275.9 ;
      RECT 261.715 266.7 289.2 290.3 ;
      RECT 4.6 275.9 161 289.7 ;
      RECT 161 275.9 252.72 290.3 ;
      RECT 289.2 276.5 293.8 280.5 ;
      RECT 4.6 289.7 45.4 294.3 ;
      RECT 55.2 289.7 151.2 294.3 ;
      RECT 161 290.3 266.8 291.725 ;
      RECT 266.8 290.3 289.2 294.3 ;
      RECT 161 291.725 257 294.3 ;
      RECT 174.55 294.3 174.75 296.595 ;
    LAYER Metal5 ;
      RECT 6.15 0 297.35 145.2 ;
      RECT 2.71 0.5 6.15 1.5 ;
      RECT 136.53 145.2 137.75 147.13 ;
      RECT 2.71 206.115 168.92 207.115 ;
      RECT 149.82 207.115 168.92 226.105 ;
      RECT 168.92 208.115 187.02 226.105 ;
      RECT 195.92 225.095 265.92 226.105 ;
      RECT 149.82 226.105 265.92 226.525 ;
      RECT 149.82 226.525 188.95 227.325 ;
      RECT 197.97 226.525 265.92 226.935 ;
      RECT 201.25 226.935 265.92 227.345 ;
      RECT 149.82 227.325 187.02 245.315 ;
      RECT 202.48 227.345 265.92 227.755 ;
      RECT 202.89 227.755 265.92 228.165 ;
      RECT 265.92 227.965 267.56 228.575 ;
      RECT 205.76 228.165 265.92 228.575 ;
      RECT 206.17 228.575 267.56 229.395 ;
      RECT 210.27 229.395 267.56 229.805 ;
      RECT 210.68 229.805 267.56 230.215 ;
      RECT 211.5 230.215 267.56 230.625 ;
      RECT 211.91 230.625 267.56 231.035 ;
      RECT 212.32 231.035 267.56 231.445 ;
      RECT 213.55 231.445 267.56 231.855 ;
      RECT 214.37 231.855 267.56 232.065 ;
      RECT 214.37 232.065 271.66 232.265 ;
      RECT 214.78 232.265 271.66 232.675 ;
      RECT 219.29 232.675 271.66 233.085 ;
      RECT 220.52 233.085 271.66 233.495 ;
      RECT 220.93 233.495 271.66 233.705 ;
      RECT 220.93 233.705 272.89 233.905 ;
      RECT 221.34 233.905 248.29 234.315 ;
      RECT 229.95 234.315 242.96 234.725 ;
      RECT 195.1 263.285 238.85 264.515 ;
      RECT 171.77 264.515 261.54 266.975 ;
      RECT 171.77 266.975 296.35 267.175 ;
      RECT 171.77 267.175 254.71 268.205 ;
      RECT 1.15 268.205 86.685 270.865 ;
      RECT 164.735 268.205 254.71 268.405 ;
      RECT 0 268.405 1.15 269.435 ;
      RECT 164.735 268.405 243.045 270.865 ;
      RECT 0 269.635 1.15 270.665 ;
      RECT 0 270.865 86.685 271.895 ;
      RECT 164.735 270.865 174.8 272.095 ;
      RECT 183.435 270.865 243.045 272.095 ;
      RECT 1.15 271.895 164.735 272.095 ;
      RECT 53.585 272.095 174.8 273.325 ;
      RECT 192.26 272.095 243.045 273.325 ;
      RECT 197.095 273.325 243.045 274.555 ;
      RECT 199.295 274.555 243.045 275.785 ;
      RECT 201.725 275.785 243.045 276.815 ;
      RECT 201.725 276.815 245.475 278.045 ;
      RECT 201.725 278.045 247.675 279.275 ;
      RECT 201.725 279.275 249.67 280.505 ;
      RECT 201.725 280.505 263.94 280.705 ;
      RECT 201.725 280.705 263.605 284.195 ;
      RECT 140.095 284.195 263.605 284.395 ;
    LAYER TopMetal1 ;
      RECT 6.76 0.61 296.74 144.59 ;
      RECT 136.14 144.59 138.14 147.15 ;
      RECT 150.57 208.865 186.27 244.565 ;
      RECT 186.27 225.715 188.97 227.715 ;
    LAYER TopMetal2 ;
      RECT 14 1 102 11 ;
      RECT 118 1 219 11 ;
      RECT 261 1 284 76 ;
      RECT 14 11 37 53 ;
      RECT 53 11 66 24 ;
      RECT 66 11 89 27 ;
      RECT 118 11 141 27 ;
      RECT 141 11 180 24 ;
      RECT 196 11 206 27 ;
      RECT 1 14 14 50 ;
      RECT 105 14 118 27 ;
      RECT 222 14 245 24 ;
      RECT 222 24 232 40 ;
      RECT 37 27 50 37 ;
      RECT 66 27 118 37 ;
      RECT 118 27 141 40 ;
      RECT 183 27 206 40 ;
      RECT 248 27 261 76 ;
      RECT 66 37 102 53 ;
      RECT 53 40 66 53 ;
      RECT 118 40 248 50 ;
      RECT 118 50 128 66 ;
      RECT 144 50 248 63 ;
      RECT 14 53 118 63 ;
      RECT 14 63 24 76 ;
      RECT 53 63 102 79 ;
      RECT 144 63 154 79 ;
      RECT 170 63 248 76 ;
      RECT 1 66 14 76 ;
      RECT 118 66 144 79 ;
      RECT 1 76 11 92 ;
      RECT 196 76 274 89 ;
      RECT 274 76 284 141 ;
      RECT 27 79 157 89 ;
      RECT 157 79 167 92 ;
      RECT 27 89 37 105 ;
      RECT 53 89 76 118 ;
      RECT 92 89 141 105 ;
      RECT 196 89 245 105 ;
      RECT 1 92 27 105 ;
      RECT 157 92 196 105 ;
      RECT 1 105 27 115 ;
      RECT 27 105 53 118 ;
      RECT 92 105 248 115 ;
      RECT 248 105 274 131 ;
      RECT 1 115 11 144 ;
      RECT 92 115 102 128 ;
      RECT 118 115 232 128 ;
      RECT 27 118 92 128 ;
      RECT 40 128 102 131 ;
      RECT 131 128 180 141 ;
      RECT 196 128 219 144 ;
      RECT 11 131 24 144 ;
      RECT 40 131 115 144 ;
      RECT 235 131 274 141 ;
      RECT 131 141 141 157 ;
      RECT 157 141 167 154 ;
      RECT 235 141 245 157 ;
      RECT 261 141 284 167 ;
      RECT 1 144 118 154 ;
      RECT 118 144 131 157 ;
      RECT 183 144 235 157 ;
      RECT 1 154 40 167 ;
      RECT 40 154 63 170 ;
      RECT 92 154 102 167 ;
      RECT 118 157 154 170 ;
      RECT 170 157 235 167 ;
      RECT 235 157 248 196 ;
      RECT 248 157 261 261 ;
      RECT 1 167 24 183 ;
      RECT 170 167 206 183 ;
      RECT 206 167 219 180 ;
      RECT 261 167 271 261 ;
      RECT 40 170 89 183 ;
      RECT 105 170 170 183 ;
      RECT 1 183 131 193 ;
      RECT 131 183 206 206 ;
      RECT 271 183 284 206 ;
      RECT 14 193 24 209 ;
      RECT 40 193 115 209 ;
      RECT 222 196 248 209 ;
      RECT 131 206 141 222 ;
      RECT 157 206 167 222 ;
      RECT 183 206 193 235 ;
      RECT 14 209 79 219 ;
      RECT 79 209 131 222 ;
      RECT 209 209 248 219 ;
      RECT 27 219 53 232 ;
      RECT 53 219 63 235 ;
      RECT 209 219 232 235 ;
      RECT 1 222 11 232 ;
      RECT 79 222 183 232 ;
      RECT 271 222 284 232 ;
      RECT 27 232 37 248 ;
      RECT 79 232 89 258 ;
      RECT 89 232 102 245 ;
      RECT 118 232 131 245 ;
      RECT 131 232 141 248 ;
      RECT 157 232 167 261 ;
      RECT 14 235 27 248 ;
      RECT 53 235 79 258 ;
      RECT 183 235 248 245 ;
      RECT 183 245 209 258 ;
      RECT 209 245 219 261 ;
      RECT 235 245 248 271 ;
      RECT 1 248 53 258 ;
      RECT 105 248 115 261 ;
      RECT 131 248 157 261 ;
      RECT 1 258 11 274 ;
      RECT 27 258 53 274 ;
      RECT 53 258 76 274 ;
      RECT 183 258 193 274 ;
      RECT 105 261 183 274 ;
      RECT 209 261 235 271 ;
      RECT 248 261 284 297 ;
      RECT 209 271 232 287 ;
      RECT 1 274 209 284 ;
      RECT 1 284 11 297 ;
      RECT 27 284 209 287 ;
      RECT 27 287 248 297 ;
  END
END egret_tile

END LIBRARY
