VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 228.87 ;
  ORIGIN 5.15 228.87 ;
  SIZE 297.5 BY 276.005 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 250.4 1.15 250.6 ;
    END
  END ref
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 247.94 1.15 248.14 ;
    END
  END cal
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 251.63 1.15 251.83 ;
    END
  END start
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 249.17 1.15 249.37 ;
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
        RECT 296.35 251.63 297.35 251.83 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 275.005 4.53 276.005 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 275.005 3.31 276.005 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 124.1 9.2 ;
      RECT 133.9 4.6 294.3 86.8 ;
      RECT 5.1 9.2 133.9 86.8 ;
      RECT 9.7 86.8 294.3 96.6 ;
      RECT 5.1 96.6 294.3 148.45 ;
      RECT 3.93 148.45 87.9 149.45 ;
      RECT 87.9 148.45 294.3 186.9 ;
      RECT 2.71 149.45 87.9 151.2 ;
      RECT 1.62 151.2 87.9 178.8 ;
      RECT 1.62 178.8 79.09 186.9 ;
      RECT 1.62 186.9 294.3 224.82 ;
      RECT 2.71 224.82 161.5 237.025 ;
      RECT 161.5 224.82 294.3 265.65 ;
      RECT 3.93 237.025 161.5 241.735 ;
      RECT 5.1 241.735 161.5 257 ;
      RECT 5.1 257 50.5 265.65 ;
      RECT 60.3 257 137.9 265.65 ;
      RECT 147.7 257 151.7 265.65 ;
      RECT 2.71 265.65 294.3 267.65 ;
      RECT 3.93 267.65 294.3 270.8 ;
      RECT 3.93 270.8 270.09 273.16 ;
      RECT 3.93 273.16 265.175 274.305 ;
      RECT 3.93 274.305 175.835 276.005 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 9.7 ;
      RECT 4.53 5.1 82.2 9.7 ;
      RECT 92 5.1 178.8 9.7 ;
      RECT 188.6 5.1 220.2 9.7 ;
      RECT 230 5.1 280 9.7 ;
      RECT 289.8 5.1 293.8 64.9 ;
      RECT 2.71 9.7 262.2 27.5 ;
      RECT 262.2 9.7 289.8 64.9 ;
      RECT 2.71 27.5 252.4 37.3 ;
      RECT 2.71 37.3 262.2 45.9 ;
      RECT 2.71 45.9 4.53 55.7 ;
      RECT 13.8 45.9 262.2 55.1 ;
      RECT 13.8 55.1 36.2 64.9 ;
      RECT 46 55.1 262.2 64.9 ;
      RECT 2.71 55.7 13.8 64.9 ;
      RECT 2.71 64.9 293.8 96.5 ;
      RECT 2.71 96.5 160.4 106.3 ;
      RECT 170.2 96.5 293.8 106.3 ;
      RECT 2.71 106.3 293.8 110.3 ;
      RECT 2.71 110.3 4.53 120.1 ;
      RECT 13.8 110.3 293.8 124.1 ;
      RECT 2.71 120.1 13.8 133.3 ;
      RECT 13.8 124.1 289.2 133.3 ;
      RECT 2.71 133.3 45.4 147.7 ;
      RECT 55.2 133.3 207 147.1 ;
      RECT 207 133.3 289.2 156.9 ;
      RECT 289.2 133.9 293.8 239.1 ;
      RECT 55.2 147.1 198.3 156.9 ;
      RECT 2.71 147.7 55.2 156.9 ;
      RECT 2.71 156.9 289.2 160.9 ;
      RECT 2.71 160.9 188 170.7 ;
      RECT 196.48 160.9 289.2 170.7 ;
      RECT 2.71 170.7 289.2 179.3 ;
      RECT 2.71 179.3 123.6 187.77 ;
      RECT 138 179.3 165.6 220.7 ;
      RECT 165.6 179.3 289.2 225.3 ;
      RECT 136.37 187.745 138 220.7 ;
      RECT 2.71 187.77 136.37 220.7 ;
      RECT 2.71 220.7 120.36 229.31 ;
      RECT 128.8 220.7 153.33 228.93 ;
      RECT 165.6 225.3 188.435 235.1 ;
      RECT 196.48 225.3 211.6 257.5 ;
      RECT 211.6 225.3 289.2 265.57 ;
      RECT 128.8 228.93 165.6 235.1 ;
      RECT 2.71 229.31 128.8 235.1 ;
      RECT 2.71 235.1 196.48 257.5 ;
      RECT 289.2 248.9 293.8 266.7 ;
      RECT 2.71 257.5 201.8 265.57 ;
      RECT 2.71 265.57 289.2 266.7 ;
      RECT 2.71 266.7 4.53 275.005 ;
      RECT 4.53 266.7 63.8 271.3 ;
      RECT 78.2 266.7 289.2 271.3 ;
      RECT 176.835 271.3 257.69 273.82 ;
      RECT 257.69 271.3 267.925 271.44 ;
      RECT 257.69 271.44 264.575 274.26 ;
      RECT 264.575 271.44 265.175 274.305 ;
      RECT 3.31 275.005 3.93 276.005 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 45.9 9.2 ;
      RECT 55.7 4.6 78.1 9.2 ;
      RECT 87.9 4.6 160.9 9.2 ;
      RECT 170.7 4.6 183.9 13.8 ;
      RECT 193.7 4.6 289.7 9.2 ;
      RECT 5.1 9.2 170.7 13.2 ;
      RECT 193.7 9.2 294.3 31.6 ;
      RECT 9.7 13.2 170.7 13.8 ;
      RECT 9.7 13.8 193.7 23 ;
      RECT 5.1 23 193.7 31.6 ;
      RECT 5.1 31.6 142.5 41.4 ;
      RECT 152.3 31.6 294.3 73 ;
      RECT 5.1 41.4 152.3 73 ;
      RECT 5.1 73 101.1 77.6 ;
      RECT 110.9 73 212.1 109.8 ;
      RECT 212.1 73 294.3 82.2 ;
      RECT 9.7 77.6 101.1 82.8 ;
      RECT 212.1 82.2 289.7 92 ;
      RECT 9.7 82.8 110.9 87.4 ;
      RECT 5.1 87.4 110.9 109.8 ;
      RECT 212.1 92 294.3 119.6 ;
      RECT 5.1 109.8 202.3 119.6 ;
      RECT 5.1 119.6 184.5 123.6 ;
      RECT 184.5 119.6 294.3 138 ;
      RECT 9.7 123.6 184.5 128.2 ;
      RECT 9.7 128.2 174.7 138 ;
      RECT 5.1 138 198.3 146.6 ;
      RECT 198.3 138 294.3 156.4 ;
      RECT 5.1 146.6 188.5 156.295 ;
      RECT 2.86 156.295 188.5 156.4 ;
      RECT 2.86 156.4 294.3 156.495 ;
      RECT 5.1 156.495 294.3 157.725 ;
      RECT 5.1 157.725 92.5 169.6 ;
      RECT 92.5 157.725 96.5 170.2 ;
      RECT 106.3 157.725 294.3 170.2 ;
      RECT 5.1 169.6 46.5 174.2 ;
      RECT 46.5 169.6 82.7 179.4 ;
      RECT 92.5 170.2 294.3 178.8 ;
      RECT 5.1 174.2 36.7 178.8 ;
      RECT 9.7 178.8 36.7 186.81 ;
      RECT 92.5 178.8 110.3 187.815 ;
      RECT 120.1 178.8 294.3 183.4 ;
      RECT 46.5 179.4 92.5 187.815 ;
      RECT 120.1 183.4 138.51 193.2 ;
      RECT 147.7 183.4 294.3 193.2 ;
      RECT 2.91 186.81 36.7 187.53 ;
      RECT 5.1 187.53 36.7 187.815 ;
      RECT 5.1 187.815 120.1 193.2 ;
      RECT 5.1 193.2 294.3 197.2 ;
      RECT 5.1 197.2 174.7 207 ;
      RECT 184.5 197.2 294.3 220.2 ;
      RECT 5.1 207 184.5 220.2 ;
      RECT 5.1 220.2 151.11 226.47 ;
      RECT 161.5 220.2 174.7 228.975 ;
      RECT 184.5 220.2 289.7 228.975 ;
      RECT 3.93 226.47 151.11 227.67 ;
      RECT 2.71 227.67 151.11 228.27 ;
      RECT 2.86 228.27 151.11 228.975 ;
      RECT 2.86 228.975 289.7 229.175 ;
      RECT 4.08 229.175 289.7 229.585 ;
      RECT 5.39 229.585 202.9 239.2 ;
      RECT 202.9 229.585 257.935 257 ;
      RECT 257.935 229.585 266.445 268.955 ;
      RECT 266.445 229.585 271.9 269.365 ;
      RECT 271.9 229.585 289.7 270.8 ;
      RECT 289.7 234.6 294.3 270.8 ;
      RECT 5.1 239.2 78.7 247.8 ;
      RECT 78.7 239.2 202.9 252.4 ;
      RECT 5.1 247.8 9.7 257 ;
      RECT 9.7 247.8 68.9 257.6 ;
      RECT 78.7 252.4 193.1 257.6 ;
      RECT 202.9 257 220.7 265.83 ;
      RECT 230.5 257 248.3 265.83 ;
      RECT 9.7 257.6 193.1 265.83 ;
      RECT 9.7 265.83 257.935 266.2 ;
      RECT 9.7 266.2 27.5 270.8 ;
      RECT 41.9 266.2 73.5 270.8 ;
      RECT 87.9 266.2 257.935 268.85 ;
      RECT 87.9 268.85 178.735 269.01 ;
      RECT 178.735 268.85 178.935 274.08 ;
      RECT 257.935 268.955 258.135 274.3 ;
      RECT 87.9 269.01 170.1 270.8 ;
    LAYER Metal4 ;
      RECT 199.225 0 200.255 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 199.025 1 200.455 5.1 ;
      RECT 210.095 1 210.295 5.1 ;
      RECT 237.155 1 237.355 5.1 ;
      RECT 4.6 5.1 293.8 9.1 ;
      RECT 4.6 9.1 133.4 13.7 ;
      RECT 133.4 9.1 183.4 18.9 ;
      RECT 193.2 9.1 293.8 18.9 ;
      RECT 4.6 13.7 123.6 23.5 ;
      RECT 133.4 18.9 293.8 41.3 ;
      RECT 4.6 23.5 133.4 114.9 ;
      RECT 133.4 41.3 280.6 114.9 ;
      RECT 280.6 41.3 289.2 115.5 ;
      RECT 289.2 51.1 293.8 101.1 ;
      RECT 4.6 114.9 270.8 124.7 ;
      RECT 280.6 115.5 293.8 142.5 ;
      RECT 4.6 124.7 280.6 142.5 ;
      RECT 4.6 142.5 142.75 151.7 ;
      RECT 151.8 142.5 293.8 225.3 ;
      RECT 6.38 151.7 142.75 152.3 ;
      RECT 6.38 152.3 77.415 187.07 ;
      RECT 77.415 152.3 151.8 239.1 ;
      RECT 2.65 187.07 77.415 187.27 ;
      RECT 4.6 187.27 26.165 220.7 ;
      RECT 26.165 187.27 77.415 229.9 ;
      RECT 4.6 220.7 17.8 230.5 ;
      RECT 151.8 225.3 289.2 239.1 ;
      RECT 26.165 229.9 68.4 239.1 ;
      RECT 4.6 230.5 26.165 239.1 ;
      RECT 9.2 239.1 68.4 244.3 ;
      RECT 77.415 239.1 174.2 244.3 ;
      RECT 183.605 239.1 289.2 248.9 ;
      RECT 9.2 244.3 174.2 247.895 ;
      RECT 9.2 247.895 183.605 248.9 ;
      RECT 4.6 248.9 183.605 266.075 ;
      RECT 183.605 248.9 216.2 266.075 ;
      RECT 216.2 248.9 293.8 266.7 ;
      RECT 4.6 266.075 176.985 266.7 ;
      RECT 176.985 266.075 178.735 268.8 ;
      RECT 178.735 266.075 178.935 273.87 ;
      RECT 178.935 266.075 206.4 271.3 ;
      RECT 4.6 266.7 165 271.3 ;
      RECT 216.2 266.7 271.4 269 ;
      RECT 271.4 266.7 284.6 271.3 ;
      RECT 216.2 269 261.6 271.3 ;
    LAYER Metal5 ;
      RECT 6.15 0 297.35 145.2 ;
      RECT 2.71 0.5 6.15 1.5 ;
      RECT 142.04 145.2 143.26 147.13 ;
      RECT 2.71 186.67 174.43 187.67 ;
      RECT 155.33 187.67 174.43 206.06 ;
      RECT 174.43 188.67 192.53 206.06 ;
      RECT 155.33 206.06 202.255 207.88 ;
      RECT 202.255 206.06 270.205 207.9 ;
      RECT 155.33 207.88 192.53 225.87 ;
      RECT 205.535 207.9 270.205 208.31 ;
      RECT 206.765 208.31 270.205 208.72 ;
      RECT 207.175 208.72 210.045 209.13 ;
      RECT 210.045 208.72 270.205 208.93 ;
      RECT 210.045 208.93 271.845 209.54 ;
      RECT 210.455 209.54 271.845 210.36 ;
      RECT 214.555 210.36 271.845 210.77 ;
      RECT 214.965 210.77 271.845 211.18 ;
      RECT 215.785 211.18 271.845 211.59 ;
      RECT 216.195 211.59 271.845 212 ;
      RECT 216.605 212 271.845 212.41 ;
      RECT 217.835 212.41 271.845 212.82 ;
      RECT 218.655 212.82 271.845 213.23 ;
      RECT 271.845 213.03 275.945 213.64 ;
      RECT 219.065 213.23 271.845 213.64 ;
      RECT 223.575 213.64 275.945 214.05 ;
      RECT 224.805 214.05 275.945 214.46 ;
      RECT 225.215 214.46 275.945 214.67 ;
      RECT 225.215 214.67 277.175 214.87 ;
      RECT 225.625 214.87 252.575 215.28 ;
      RECT 234.235 215.28 247.245 215.69 ;
      RECT 199.385 244.25 243.135 245.48 ;
      RECT 184.745 245.48 252.415 246.71 ;
      RECT 184.745 246.71 257.135 247.94 ;
      RECT 1.15 247.94 85.865 248.14 ;
      RECT 176.935 247.94 257.135 249.37 ;
      RECT 0 248.14 85.865 249.17 ;
      RECT 1.15 249.17 50.715 251.83 ;
      RECT 50.715 249.17 86.685 252.86 ;
      RECT 0 249.37 1.15 250.4 ;
      RECT 176.935 249.37 178.985 253.06 ;
      RECT 196.41 249.37 257.135 250.4 ;
      RECT 196.41 250.4 266.15 250.6 ;
      RECT 0 250.6 1.15 251.63 ;
      RECT 201.075 250.6 266.15 251.63 ;
      RECT 86.685 251.63 167.865 252.86 ;
      RECT 201.075 251.63 296.35 251.83 ;
      RECT 203.24 251.83 253.805 253.06 ;
      RECT 50.715 252.86 176.935 253.06 ;
      RECT 207.995 253.06 253.805 261.47 ;
      RECT 140.095 261.47 267.79 261.67 ;
    LAYER TopMetal1 ;
      RECT 6.76 0.61 296.74 144.59 ;
      RECT 141.65 144.59 143.65 147.15 ;
      RECT 156.08 189.42 191.78 225.12 ;
      RECT 191.78 206.27 194.48 208.27 ;
    LAYER TopMetal2 ;
      RECT 14 1 37 14 ;
      RECT 53 1 141 11 ;
      RECT 170 1 284 11 ;
      RECT 53 11 128 24 ;
      RECT 170 11 271 24 ;
      RECT 1 14 53 24 ;
      RECT 144 14 170 24 ;
      RECT 1 24 24 40 ;
      RECT 40 24 128 40 ;
      RECT 144 24 235 37 ;
      RECT 235 24 258 40 ;
      RECT 274 27 284 66 ;
      RECT 144 37 196 50 ;
      RECT 196 37 219 53 ;
      RECT 1 40 144 50 ;
      RECT 235 40 274 50 ;
      RECT 14 50 89 66 ;
      RECT 105 50 128 63 ;
      RECT 157 50 180 63 ;
      RECT 235 50 258 63 ;
      RECT 196 53 235 63 ;
      RECT 118 63 128 79 ;
      RECT 170 63 180 92 ;
      RECT 196 63 235 76 ;
      RECT 235 63 245 79 ;
      RECT 14 66 102 76 ;
      RECT 128 66 154 79 ;
      RECT 261 66 284 79 ;
      RECT 14 76 76 79 ;
      RECT 196 76 219 92 ;
      RECT 1 79 66 89 ;
      RECT 66 79 76 92 ;
      RECT 105 79 170 92 ;
      RECT 235 79 284 89 ;
      RECT 1 89 11 105 ;
      RECT 27 89 50 105 ;
      RECT 248 89 284 102 ;
      RECT 66 92 118 102 ;
      RECT 118 92 232 105 ;
      RECT 79 102 102 118 ;
      RECT 248 102 271 118 ;
      RECT 1 105 53 115 ;
      RECT 53 105 63 118 ;
      RECT 118 105 209 115 ;
      RECT 209 105 248 128 ;
      RECT 1 115 37 131 ;
      RECT 118 115 167 131 ;
      RECT 183 115 193 144 ;
      RECT 53 118 79 128 ;
      RECT 79 118 118 131 ;
      RECT 248 118 284 144 ;
      RECT 53 128 63 144 ;
      RECT 222 128 232 141 ;
      RECT 1 131 53 144 ;
      RECT 79 131 183 141 ;
      RECT 193 131 206 144 ;
      RECT 79 141 115 157 ;
      RECT 131 141 154 157 ;
      RECT 1 144 40 154 ;
      RECT 40 144 79 157 ;
      RECT 183 144 219 157 ;
      RECT 235 144 274 180 ;
      RECT 274 144 284 196 ;
      RECT 1 154 24 170 ;
      RECT 40 157 235 167 ;
      RECT 40 167 50 183 ;
      RECT 66 167 105 180 ;
      RECT 105 167 115 183 ;
      RECT 131 167 235 180 ;
      RECT 1 170 14 180 ;
      RECT 14 170 40 183 ;
      RECT 66 180 89 193 ;
      RECT 131 180 193 196 ;
      RECT 209 180 232 193 ;
      RECT 248 180 258 196 ;
      RECT 14 183 66 193 ;
      RECT 105 183 131 193 ;
      RECT 14 193 24 206 ;
      RECT 40 193 76 209 ;
      RECT 105 193 115 235 ;
      RECT 222 193 232 209 ;
      RECT 1 196 14 206 ;
      RECT 92 196 105 219 ;
      RECT 131 196 206 206 ;
      RECT 248 196 284 206 ;
      RECT 144 206 206 209 ;
      RECT 261 206 271 222 ;
      RECT 27 209 76 222 ;
      RECT 115 209 128 222 ;
      RECT 144 209 245 219 ;
      RECT 157 219 245 222 ;
      RECT 1 222 53 245 ;
      RECT 53 222 89 248 ;
      RECT 115 222 141 235 ;
      RECT 157 222 284 232 ;
      RECT 157 232 180 248 ;
      RECT 196 232 284 245 ;
      RECT 105 235 157 248 ;
      RECT 1 245 37 261 ;
      RECT 196 245 222 258 ;
      RECT 222 245 232 261 ;
      RECT 248 245 271 261 ;
      RECT 271 245 284 258 ;
      RECT 53 248 180 258 ;
      RECT 66 258 180 271 ;
      RECT 196 258 206 271 ;
      RECT 1 261 50 271 ;
      RECT 222 261 271 271 ;
  END
END egret_tile

END LIBRARY
