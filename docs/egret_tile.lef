VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 226.87 ;
  ORIGIN 5.15 226.87 ;
  SIZE 293.5 BY 274.415 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 248.81 1.15 249.01 ;
    END
  END ref
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 246.35 1.15 246.55 ;
    END
  END cal
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 250.04 1.15 250.24 ;
    END
  END start
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 247.58 1.15 247.78 ;
    END
  END done
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 199.025 0 199.225 1 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 200.255 0 200.455 1 ;
    END
  END b1
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 210.095 0 210.295 1 ;
    END
  END b2
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 237.155 0 237.355 1 ;
    END
  END b3
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 292.35 250.04 293.35 250.24 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 273.415 4.53 274.415 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 273.415 3.31 274.415 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 91.9 9.2 ;
      RECT 101.7 4.6 289.7 50 ;
      RECT 5.1 9.2 101.7 50 ;
      RECT 5.1 50 258.1 100.6 ;
      RECT 258.1 50 285.1 115 ;
      RECT 285.1 59.8 289.7 105.2 ;
      RECT 5.1 100.6 248.3 110.4 ;
      RECT 5.1 110.4 258.1 137.4 ;
      RECT 258.1 115 289.7 137.4 ;
      RECT 9.7 137.4 165.5 146.45 ;
      RECT 179.9 137.4 289.7 220.2 ;
      RECT 3.93 146.45 156.9 240.145 ;
      RECT 156.9 146.45 179.9 220.2 ;
      RECT 2.71 147.45 3.93 235.435 ;
      RECT 1.62 149.2 2.71 222.82 ;
      RECT 156.9 220.2 285.1 239.2 ;
      RECT 156.9 239.2 289.7 248.4 ;
      RECT 5.1 240.145 147.1 248.4 ;
      RECT 5.1 248.4 289.7 264.06 ;
      RECT 2.71 264.06 285.1 266.06 ;
      RECT 285.1 264.06 289.7 266.2 ;
      RECT 3.93 266.06 285.1 270.8 ;
      RECT 3.93 270.8 270.09 271.57 ;
      RECT 3.93 271.57 265.175 272.715 ;
      RECT 3.93 272.715 175.835 274.415 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 9.7 ;
      RECT 4.53 5.1 114.4 9.7 ;
      RECT 124.2 5.1 137.4 9.7 ;
      RECT 147.2 5.1 224.8 9.7 ;
      RECT 234.6 5.1 243.2 9.7 ;
      RECT 253 5.1 289.2 68.9 ;
      RECT 2.71 9.7 225.4 27.5 ;
      RECT 225.4 9.7 253 68.9 ;
      RECT 2.71 27.5 215.6 37.3 ;
      RECT 2.71 37.3 225.4 68.9 ;
      RECT 2.71 68.9 4.53 83.3 ;
      RECT 13.8 68.9 289.2 78.1 ;
      RECT 13.8 78.1 284.6 83.3 ;
      RECT 2.71 83.3 284.6 87.9 ;
      RECT 2.71 87.9 289.2 137.9 ;
      RECT 2.71 137.9 82.2 147.7 ;
      RECT 92 137.9 284.6 147.7 ;
      RECT 2.71 147.7 289.2 194.28 ;
      RECT 2.71 194.28 147.2 202.3 ;
      RECT 147.2 194.28 275.4 202.9 ;
      RECT 285.2 194.28 289.2 212.1 ;
      RECT 2.71 202.3 128.8 203.75 ;
      RECT 128.8 202.3 138.46 202.97 ;
      RECT 147.2 202.9 285.2 212.1 ;
      RECT 128.8 202.97 138.05 203.36 ;
      RECT 128.8 203.36 137.4 212.1 ;
      RECT 2.71 203.75 120.36 212.1 ;
      RECT 2.71 212.1 289.2 216.1 ;
      RECT 2.71 216.1 183.4 226.93 ;
      RECT 196.48 216.1 289.2 230.5 ;
      RECT 2.71 226.93 188.025 228.16 ;
      RECT 2.71 228.16 188.435 230.5 ;
      RECT 2.71 230.5 289.2 232.14 ;
      RECT 2.71 232.14 88.29 244.3 ;
      RECT 96.6 232.14 289.2 244.3 ;
      RECT 2.71 244.3 289.2 248.3 ;
      RECT 2.71 248.3 128.8 257.5 ;
      RECT 128.8 248.3 284.6 258.1 ;
      RECT 2.71 257.5 59.8 266.7 ;
      RECT 59.8 257.5 119 267.3 ;
      RECT 128.8 258.1 289.2 262.1 ;
      RECT 133.4 262.1 289.2 266.7 ;
      RECT 2.71 266.7 4.53 273.415 ;
      RECT 4.53 266.7 36.2 271.3 ;
      RECT 46 266.7 50 271.3 ;
      RECT 138 266.7 289.2 271.3 ;
      RECT 59.8 267.3 123.6 271.3 ;
      RECT 176.835 271.3 257.69 272.23 ;
      RECT 257.69 271.3 264.575 272.67 ;
      RECT 264.575 271.3 265.175 272.715 ;
      RECT 3.31 273.415 3.93 274.415 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 9.1 9.2 ;
      RECT 23.5 4.6 46.5 8.6 ;
      RECT 46.5 4.6 59.7 9.2 ;
      RECT 69.5 4.6 82.7 13.8 ;
      RECT 92.5 4.6 128.7 9.2 ;
      RECT 138.5 4.6 289.7 9.2 ;
      RECT 23.5 8.6 36.7 18.4 ;
      RECT 5.1 9.2 23.5 18.4 ;
      RECT 46.5 9.2 69.5 13.8 ;
      RECT 92.5 9.2 289.7 13.2 ;
      RECT 92.5 13.2 239.1 18.4 ;
      RECT 248.9 13.2 289.7 59.2 ;
      RECT 46.5 13.8 92.5 18.4 ;
      RECT 5.1 18.4 239.1 23 ;
      RECT 5.1 23 248.9 59.2 ;
      RECT 14.3 59.2 285.7 68.4 ;
      RECT 285.7 59.2 289.7 78.2 ;
      RECT 14.3 68.4 275.9 69 ;
      RECT 9.7 69 275.9 73 ;
      RECT 9.7 73 271.3 78.2 ;
      RECT 5.1 78.2 271.3 82.8 ;
      RECT 281.1 78.2 285.1 183.4 ;
      RECT 285.1 78.2 289.7 174.2 ;
      RECT 5.1 82.8 281.1 119 ;
      RECT 5.1 119 36.7 128.8 ;
      RECT 46.5 119 281.1 128.8 ;
      RECT 5.1 128.8 281.1 146.6 ;
      RECT 5.1 146.6 41.3 154.705 ;
      RECT 51.1 146.6 281.1 154.705 ;
      RECT 2.86 154.295 5.1 154.495 ;
      RECT 5.1 154.705 281.1 156.545 ;
      RECT 5.1 156.545 18.3 165.6 ;
      RECT 28.1 156.545 45.9 165.6 ;
      RECT 55.7 156.545 73.5 165.6 ;
      RECT 92.5 156.545 281.1 165.6 ;
      RECT 5.1 165.6 281.1 183.4 ;
      RECT 5.1 183.4 138.51 193.2 ;
      RECT 152.3 183.4 285.1 216.2 ;
      RECT 285.1 184 289.7 201.8 ;
      RECT 2.91 184.81 5.1 185.53 ;
      RECT 5.1 193.2 152.3 215.6 ;
      RECT 5.1 215.6 22.9 224.47 ;
      RECT 37.3 215.6 152.3 224.47 ;
      RECT 152.3 216.2 289.7 227.175 ;
      RECT 3.93 224.47 152.3 225.67 ;
      RECT 2.71 225.67 152.3 226.27 ;
      RECT 2.86 226.27 152.3 227.175 ;
      RECT 4.08 227.175 289.7 227.585 ;
      RECT 5.39 227.585 289.7 239.13 ;
      RECT 5.39 239.13 45.9 239.2 ;
      RECT 55.7 239.13 289.7 248.4 ;
      RECT 5.1 239.2 45.9 248.4 ;
      RECT 5.1 248.4 152.3 261.6 ;
      RECT 152.3 248.4 289.7 266.2 ;
      RECT 5.1 261.6 97.1 266.2 ;
      RECT 97.1 261.6 142.5 270.8 ;
      RECT 5.1 266.2 87.3 270.8 ;
      RECT 152.3 266.2 257.935 267.26 ;
      RECT 257.935 266.2 268.095 267.365 ;
      RECT 276.5 266.2 285.1 270.8 ;
      RECT 152.3 267.26 178.735 270.8 ;
      RECT 178.735 267.26 178.935 272.49 ;
      RECT 257.935 267.365 258.135 272.71 ;
      RECT 266.445 267.365 267.565 267.775 ;
    LAYER Metal4 ;
      RECT 199.225 0 200.255 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 199.025 1 200.455 5.1 ;
      RECT 210.095 1 210.295 5.1 ;
      RECT 237.155 1 237.355 5.1 ;
      RECT 9.2 5.1 289.2 9.7 ;
      RECT 4.6 9.7 289.2 59.7 ;
      RECT 4.6 59.7 137.4 69.5 ;
      RECT 147.2 59.7 289.2 69.5 ;
      RECT 4.6 69.5 271.4 78.1 ;
      RECT 271.4 69.5 289.2 87.9 ;
      RECT 4.6 78.1 82.8 87.3 ;
      RECT 82.8 78.1 261.6 87.9 ;
      RECT 4.6 87.3 50.6 96.5 ;
      RECT 50.6 87.3 73 97.1 ;
      RECT 82.8 87.9 289.2 97.1 ;
      RECT 4.6 96.5 40.8 106.3 ;
      RECT 50.6 97.1 289.2 106.3 ;
      RECT 4.6 106.3 289.2 128.7 ;
      RECT 9.2 128.7 289.2 138.5 ;
      RECT 4.6 138.5 289.2 147.1 ;
      RECT 6.38 147.1 289.2 185.07 ;
      RECT 2.65 185.07 289.2 185.27 ;
      RECT 4.6 185.27 289.2 193.1 ;
      RECT 4.6 193.1 17.8 202.9 ;
      RECT 26.165 193.1 289.2 202.9 ;
      RECT 4.6 202.9 289.2 234.5 ;
      RECT 4.6 234.5 284.6 244.3 ;
      RECT 4.6 244.3 101.2 266.7 ;
      RECT 101.2 244.3 271.4 267.41 ;
      RECT 271.4 244.3 289.2 271.3 ;
      RECT 4.6 266.7 36.2 271.3 ;
      RECT 50.6 266.7 86.8 271.3 ;
      RECT 101.2 267.41 261.6 271.3 ;
      RECT 178.735 271.3 178.935 272.28 ;
    LAYER Metal5 ;
      RECT 6.15 0 293.35 71.2 ;
      RECT 2.71 0.5 6.15 1.5 ;
      RECT 6.15 71.2 221.35 143.2 ;
      RECT 142.04 143.2 143.26 145.13 ;
      RECT 2.71 184.67 174.43 185.67 ;
      RECT 155.33 185.67 174.43 204.47 ;
      RECT 174.43 186.67 192.53 204.47 ;
      RECT 155.33 204.47 270.205 205.88 ;
      RECT 155.33 205.88 192.53 223.87 ;
      RECT 201.025 205.88 270.205 205.9 ;
      RECT 202.255 205.9 270.205 206.31 ;
      RECT 205.535 206.31 270.205 206.72 ;
      RECT 206.765 206.72 270.205 207.13 ;
      RECT 207.175 207.13 210.045 207.54 ;
      RECT 210.045 207.13 270.205 207.34 ;
      RECT 210.045 207.34 271.845 207.95 ;
      RECT 210.455 207.95 271.845 208.77 ;
      RECT 214.555 208.77 271.845 209.18 ;
      RECT 214.965 209.18 271.845 209.59 ;
      RECT 215.785 209.59 271.845 210 ;
      RECT 216.195 210 271.845 210.41 ;
      RECT 216.605 210.41 271.845 210.82 ;
      RECT 217.835 210.82 271.845 211.23 ;
      RECT 218.655 211.23 271.845 211.64 ;
      RECT 271.845 211.44 275.945 212.05 ;
      RECT 219.065 211.64 271.845 212.05 ;
      RECT 223.575 212.05 275.945 212.46 ;
      RECT 224.805 212.46 275.945 212.87 ;
      RECT 225.215 212.87 275.945 213.08 ;
      RECT 225.215 213.08 277.175 213.28 ;
      RECT 225.625 213.28 252.575 213.69 ;
      RECT 234.235 213.69 247.245 214.1 ;
      RECT 199.385 242.66 243.135 243.89 ;
      RECT 184.745 243.89 252.415 245.12 ;
      RECT 184.745 245.12 257.135 246.35 ;
      RECT 1.15 246.35 85.865 246.55 ;
      RECT 176.935 246.35 257.135 247.78 ;
      RECT 0 246.55 85.865 247.58 ;
      RECT 1.15 247.58 50.715 250.24 ;
      RECT 50.715 247.58 86.685 251.27 ;
      RECT 0 247.78 1.15 248.81 ;
      RECT 176.935 247.78 178.985 251.47 ;
      RECT 196.41 247.78 257.135 248.81 ;
      RECT 196.41 248.81 266.15 249.01 ;
      RECT 0 249.01 1.15 250.04 ;
      RECT 201.075 249.01 266.15 250.04 ;
      RECT 86.685 250.04 167.865 251.27 ;
      RECT 201.075 250.04 292.35 250.24 ;
      RECT 203.24 250.24 253.805 251.47 ;
      RECT 50.715 251.27 176.935 251.47 ;
      RECT 207.995 251.47 253.805 259.88 ;
      RECT 140.095 259.88 267.79 260.08 ;
    LAYER TopMetal1 ;
      RECT 7.1 0.95 292.4 70.25 ;
      RECT 7.1 70.25 220.4 142.25 ;
      RECT 141.65 142.25 143.65 145.15 ;
      RECT 156.08 187.42 191.78 223.12 ;
      RECT 191.78 204.27 194.48 206.27 ;
    LAYER TopMetal2 ;
      RECT 1 1 24 14 ;
      RECT 40 1 131 11 ;
      RECT 131 1 141 27 ;
      RECT 157 1 196 11 ;
      RECT 196 1 206 14 ;
      RECT 222 1 284 14 ;
      RECT 40 11 105 24 ;
      RECT 105 11 115 40 ;
      RECT 157 11 180 27 ;
      RECT 1 14 40 24 ;
      RECT 196 14 248 24 ;
      RECT 248 14 258 40 ;
      RECT 258 14 284 24 ;
      RECT 1 24 40 37 ;
      RECT 40 24 76 40 ;
      RECT 196 24 219 40 ;
      RECT 219 24 232 37 ;
      RECT 258 24 271 37 ;
      RECT 131 27 196 40 ;
      RECT 1 37 14 50 ;
      RECT 14 37 24 63 ;
      RECT 40 40 196 50 ;
      RECT 196 40 219 53 ;
      RECT 235 40 258 53 ;
      RECT 40 50 66 63 ;
      RECT 66 50 115 66 ;
      RECT 131 50 157 63 ;
      RECT 157 50 180 66 ;
      RECT 196 53 284 63 ;
      RECT 40 63 50 76 ;
      RECT 131 63 141 79 ;
      RECT 196 63 206 79 ;
      RECT 222 63 284 76 ;
      RECT 27 66 40 76 ;
      RECT 66 66 118 76 ;
      RECT 118 66 131 79 ;
      RECT 157 66 183 76 ;
      RECT 183 66 196 79 ;
      RECT 27 76 37 105 ;
      RECT 66 76 89 92 ;
      RECT 157 76 167 92 ;
      RECT 222 76 232 92 ;
      RECT 248 76 258 89 ;
      RECT 274 76 284 167 ;
      RECT 1 79 27 105 ;
      RECT 53 79 66 92 ;
      RECT 118 79 157 92 ;
      RECT 183 79 222 92 ;
      RECT 53 92 209 102 ;
      RECT 209 92 245 105 ;
      RECT 261 92 274 167 ;
      RECT 53 102 115 115 ;
      RECT 131 102 180 118 ;
      RECT 1 105 53 115 ;
      RECT 209 105 248 115 ;
      RECT 248 105 261 128 ;
      RECT 1 115 24 157 ;
      RECT 24 115 50 141 ;
      RECT 66 115 102 131 ;
      RECT 209 115 232 144 ;
      RECT 118 118 209 128 ;
      RECT 118 128 170 141 ;
      RECT 170 128 193 144 ;
      RECT 66 131 118 141 ;
      RECT 232 131 245 141 ;
      RECT 66 141 102 157 ;
      RECT 118 141 154 157 ;
      RECT 53 144 66 157 ;
      RECT 170 144 222 154 ;
      RECT 222 144 232 157 ;
      RECT 248 144 261 180 ;
      RECT 183 154 193 170 ;
      RECT 1 157 144 167 ;
      RECT 144 157 167 170 ;
      RECT 222 157 248 180 ;
      RECT 1 167 92 180 ;
      RECT 92 167 128 196 ;
      RECT 261 167 271 196 ;
      RECT 144 170 222 180 ;
      RECT 14 180 63 193 ;
      RECT 144 180 183 193 ;
      RECT 183 180 193 196 ;
      RECT 209 180 235 193 ;
      RECT 235 180 245 196 ;
      RECT 271 183 284 196 ;
      RECT 14 193 50 209 ;
      RECT 144 193 167 209 ;
      RECT 209 193 219 219 ;
      RECT 66 196 118 206 ;
      RECT 118 196 144 209 ;
      RECT 183 196 209 219 ;
      RECT 235 196 248 219 ;
      RECT 248 196 284 206 ;
      RECT 66 206 89 222 ;
      RECT 248 206 271 222 ;
      RECT 1 209 50 235 ;
      RECT 118 209 183 219 ;
      RECT 118 219 170 232 ;
      RECT 170 219 180 235 ;
      RECT 196 219 219 222 ;
      RECT 66 222 118 232 ;
      RECT 196 222 222 232 ;
      RECT 222 222 232 248 ;
      RECT 248 222 284 232 ;
      RECT 66 232 92 245 ;
      RECT 92 232 128 248 ;
      RECT 144 232 154 248 ;
      RECT 196 232 206 248 ;
      RECT 261 232 284 261 ;
      RECT 1 235 66 245 ;
      RECT 170 235 196 245 ;
      RECT 232 235 245 248 ;
      RECT 14 245 40 258 ;
      RECT 40 245 76 261 ;
      RECT 92 248 167 258 ;
      RECT 196 248 261 261 ;
      RECT 14 258 24 271 ;
      RECT 105 258 167 261 ;
      RECT 1 261 14 271 ;
      RECT 40 261 89 271 ;
      RECT 105 261 284 271 ;
  END
END egret_tile

END LIBRARY
