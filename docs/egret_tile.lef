VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 226.87 ;
  ORIGIN 5.15 226.87 ;
  SIZE 293.5 BY 269.845 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 250.04 1.15 250.24 ;
    END
  END ref
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 247.58 1.15 247.78 ;
    END
  END cal
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 251.27 1.15 251.47 ;
    END
  END start
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 248.81 1.15 249.01 ;
    END
  END done
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 202.745 0 202.945 1 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 203.975 0 204.175 1 ;
    END
  END b1
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 213.815 0 214.015 1 ;
    END
  END b2
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 240.875 0 241.075 1 ;
    END
  END b3
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 292.35 246.35 293.35 246.55 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 268.845 4.53 269.845 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 268.845 3.31 269.845 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 128.7 9.2 ;
      RECT 138.5 4.6 160.9 9.2 ;
      RECT 170.7 4.6 289.7 17.8 ;
      RECT 5.1 9.2 170.7 137.4 ;
      RECT 170.7 17.8 285.1 32.2 ;
      RECT 170.7 32.2 289.7 137.4 ;
      RECT 9.7 137.4 133.3 146.45 ;
      RECT 143.1 137.4 289.7 202.775 ;
      RECT 3.93 146.45 104.665 147.45 ;
      RECT 104.665 146.45 143.1 202.775 ;
      RECT 2.71 147.45 104.665 149.2 ;
      RECT 1.62 149.2 104.665 192.6 ;
      RECT 1.62 192.6 96.5 203.5 ;
      RECT 104.665 202.775 248.3 215.555 ;
      RECT 258.1 202.775 289.7 235.435 ;
      RECT 1.62 203.5 104.665 215.555 ;
      RECT 1.62 215.555 258.1 222.82 ;
      RECT 2.71 222.82 258.1 235.435 ;
      RECT 3.93 235.435 289.7 240.145 ;
      RECT 5.1 240.145 101.1 248.4 ;
      RECT 110.9 240.145 289.7 248.4 ;
      RECT 5.1 248.4 289.7 262.65 ;
      RECT 2.71 262.65 289.7 262.95 ;
      RECT 3.93 262.95 289.7 266.2 ;
      RECT 3.93 266.2 265.265 269.605 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 9.7 ;
      RECT 4.53 5.1 188 9.7 ;
      RECT 197.8 5.1 248.4 32.1 ;
      RECT 248.4 5.1 289.2 41.9 ;
      RECT 2.71 9.7 197.8 32.1 ;
      RECT 2.71 32.1 142.6 36.7 ;
      RECT 142.6 32.1 234 41.9 ;
      RECT 2.71 36.7 132.8 46.5 ;
      RECT 142.6 41.9 289.2 46.5 ;
      RECT 2.71 46.5 289.2 73.5 ;
      RECT 2.71 73.5 211 83.3 ;
      RECT 220.8 73.5 289.2 105.7 ;
      RECT 2.71 83.3 220.8 105.7 ;
      RECT 2.71 105.7 4.53 115.5 ;
      RECT 13.8 105.7 262.2 115.5 ;
      RECT 262.2 105.7 281.16 174.7 ;
      RECT 281.16 105.7 289.2 170.1 ;
      RECT 2.71 115.5 262.2 119.5 ;
      RECT 2.71 119.5 40.8 129.3 ;
      RECT 50.6 119.5 262.2 129.3 ;
      RECT 2.71 129.3 262.2 133.3 ;
      RECT 2.71 133.3 13.8 142.5 ;
      RECT 13.8 133.3 100.6 143.1 ;
      RECT 110.4 133.3 252.4 137.9 ;
      RECT 115 137.9 252.4 143.1 ;
      RECT 2.71 142.5 4.53 151.13 ;
      RECT 13.8 143.1 105.2 147.7 ;
      RECT 115 143.1 262.2 147.7 ;
      RECT 13.8 147.7 262.2 151.13 ;
      RECT 2.71 151.13 262.2 174.7 ;
      RECT 2.71 174.7 142 184.5 ;
      RECT 151.8 174.7 281.16 178.595 ;
      RECT 151.8 178.595 281.57 183.3 ;
      RECT 151.8 183.3 281.595 184.5 ;
      RECT 2.71 184.5 289.2 188.5 ;
      RECT 2.71 188.5 92.64 198.3 ;
      RECT 104.78 188.5 289.2 197.7 ;
      RECT 104.78 197.7 284.6 198.3 ;
      RECT 2.71 198.3 165.6 216.1 ;
      RECT 165.6 198.3 284.6 227.31 ;
      RECT 284.6 212.1 289.2 227.31 ;
      RECT 2.71 216.1 157.05 227.31 ;
      RECT 2.71 227.31 284.6 231.44 ;
      RECT 284.6 227.31 289.2 239.1 ;
      RECT 2.71 231.44 42.21 239.7 ;
      RECT 50.6 231.44 284.6 239.7 ;
      RECT 2.71 239.7 284.6 240.385 ;
      RECT 2.71 240.385 197.2 248.9 ;
      RECT 207 240.385 284.6 248.9 ;
      RECT 2.71 248.9 289.2 266.7 ;
      RECT 2.71 266.7 4.53 268.845 ;
      RECT 181.745 266.7 265.265 269.12 ;
      RECT 3.31 268.845 3.93 269.845 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 101.1 9.2 ;
      RECT 110.9 4.6 206.9 9.2 ;
      RECT 216.7 4.6 220.7 9.2 ;
      RECT 230.5 4.6 262.1 9.2 ;
      RECT 276.5 4.6 289.7 22.4 ;
      RECT 5.1 9.2 276.5 22.4 ;
      RECT 5.1 22.4 96.5 32.2 ;
      RECT 106.3 22.4 289.7 32.2 ;
      RECT 5.1 32.2 289.7 40.8 ;
      RECT 9.7 40.8 235.1 50.6 ;
      RECT 235.1 40.8 289.7 69 ;
      RECT 5.1 50.6 235.1 54.6 ;
      RECT 5.1 54.6 225.3 69 ;
      RECT 5.1 69 289.7 73 ;
      RECT 9.7 73 193.1 82.8 ;
      RECT 202.9 73 289.7 138 ;
      RECT 9.7 82.8 202.9 138 ;
      RECT 5.1 87.4 9.7 123.6 ;
      RECT 5.1 138 289.7 146.6 ;
      RECT 5.1 146.6 285.1 160.4 ;
      RECT 2.86 154.295 5.1 154.495 ;
      RECT 5.1 160.4 281.51 170.2 ;
      RECT 5.1 170.2 161.5 188 ;
      RECT 161.5 170.2 289.7 174.2 ;
      RECT 161.5 174.2 281.62 183.345 ;
      RECT 161.5 183.345 281.645 188.6 ;
      RECT 2.91 184.81 5.1 185.53 ;
      RECT 5.1 188 151.7 197.8 ;
      RECT 161.5 188.6 289.7 197.8 ;
      RECT 5.1 197.8 289.7 201.8 ;
      RECT 5.1 201.8 64.3 211.6 ;
      RECT 74.1 201.8 281.1 206.4 ;
      RECT 281.1 201.8 285.1 262.2 ;
      RECT 285.1 201.8 289.7 252.4 ;
      RECT 74.1 206.4 206.9 211.6 ;
      RECT 221.3 206.4 281.1 224.8 ;
      RECT 5.1 211.6 28.1 215.6 ;
      RECT 28.1 211.6 206.9 215.66 ;
      RECT 5.1 215.6 18.3 224.47 ;
      RECT 28.1 215.66 221.3 224.47 ;
      RECT 3.93 224.47 221.3 224.8 ;
      RECT 3.93 224.8 271.3 225.67 ;
      RECT 2.71 225.67 271.3 226.27 ;
      RECT 2.86 226.27 271.3 227.175 ;
      RECT 4.08 227.175 271.3 227.585 ;
      RECT 5.39 227.585 271.3 234.6 ;
      RECT 5.39 234.6 281.1 235.44 ;
      RECT 5.8 235.44 281.1 243.8 ;
      RECT 5.1 243.8 92.5 261.6 ;
      RECT 92.5 243.8 262.7 264.15 ;
      RECT 262.7 243.8 281.1 266.2 ;
      RECT 5.1 261.6 45.9 266.2 ;
      RECT 60.3 261.6 82.7 266.2 ;
      RECT 281.1 262.2 289.7 266.2 ;
      RECT 92.5 264.15 183.645 266.2 ;
      RECT 183.645 264.15 183.845 269.38 ;
    LAYER Metal4 ;
      RECT 202.945 0 203.975 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 202.745 1 204.175 5.1 ;
      RECT 213.815 1 214.015 5.1 ;
      RECT 240.875 1 241.075 5.1 ;
      RECT 4.6 5.1 165 9.7 ;
      RECT 174.8 5.1 224.8 9.7 ;
      RECT 234.6 5.1 270.8 9.7 ;
      RECT 280.6 5.1 289.2 147.7 ;
      RECT 4.6 9.7 213.815 73.5 ;
      RECT 213.815 9.7 280.6 147.7 ;
      RECT 4.6 73.5 204.175 83.3 ;
      RECT 4.6 83.3 213.815 91.9 ;
      RECT 9.2 91.9 213.815 115.5 ;
      RECT 4.6 101.7 9.2 105.7 ;
      RECT 4.6 115.5 213.815 128.7 ;
      RECT 4.6 128.7 204.175 147.1 ;
      RECT 6.38 147.1 204.175 147.7 ;
      RECT 6.38 147.7 289.2 160.9 ;
      RECT 6.38 160.9 137.4 170.7 ;
      RECT 146.27 160.9 181.895 262.1 ;
      RECT 181.895 160.9 262.2 262.51 ;
      RECT 262.2 160.9 289.2 174.7 ;
      RECT 6.38 170.7 146.27 179.3 ;
      RECT 262.2 174.7 284.6 266.7 ;
      RECT 6.38 179.3 19.395 185.07 ;
      RECT 27.6 179.3 146.27 188.5 ;
      RECT 284.6 184.5 289.2 257.5 ;
      RECT 2.65 185.07 19.395 185.27 ;
      RECT 4.6 185.27 19.395 193.7 ;
      RECT 27.6 188.5 137.4 193.7 ;
      RECT 4.6 193.7 137.4 198.3 ;
      RECT 4.6 198.3 146.27 206.9 ;
      RECT 4.6 206.9 19.395 216.7 ;
      RECT 27.6 206.9 146.27 216.7 ;
      RECT 4.6 216.7 146.27 262.1 ;
      RECT 4.6 262.1 165 266.7 ;
      RECT 181.895 262.51 183.645 264.1 ;
      RECT 183.645 262.51 183.845 269.17 ;
    LAYER Metal5 ;
      RECT 6.15 0 293.35 71.2 ;
      RECT 2.71 0.5 6.15 1.5 ;
      RECT 6.15 71.2 221.35 143.2 ;
      RECT 145.76 143.2 146.98 145.13 ;
      RECT 2.71 184.67 178.15 185.67 ;
      RECT 159.05 185.67 178.15 204.47 ;
      RECT 178.15 186.67 196.25 204.47 ;
      RECT 159.05 204.47 273.925 205.88 ;
      RECT 159.05 205.88 196.25 223.87 ;
      RECT 204.745 205.88 273.925 205.9 ;
      RECT 205.975 205.9 273.925 206.31 ;
      RECT 209.255 206.31 273.925 206.72 ;
      RECT 210.485 206.72 273.925 207.13 ;
      RECT 210.895 207.13 213.765 207.54 ;
      RECT 213.765 207.13 273.925 207.34 ;
      RECT 213.765 207.34 275.565 207.95 ;
      RECT 214.175 207.95 275.565 208.77 ;
      RECT 218.275 208.77 275.565 209.18 ;
      RECT 218.685 209.18 275.565 209.59 ;
      RECT 219.505 209.59 275.565 210 ;
      RECT 219.915 210 275.565 210.41 ;
      RECT 220.325 210.41 275.565 210.82 ;
      RECT 221.555 210.82 275.565 211.23 ;
      RECT 222.375 211.23 275.565 211.64 ;
      RECT 275.565 211.44 279.665 212.05 ;
      RECT 222.785 211.64 275.565 212.05 ;
      RECT 227.295 212.05 279.665 212.46 ;
      RECT 228.525 212.46 279.665 212.87 ;
      RECT 228.935 212.87 279.665 213.08 ;
      RECT 228.935 213.08 280.895 213.28 ;
      RECT 229.345 213.28 256.295 213.69 ;
      RECT 237.955 213.69 250.965 214.1 ;
      RECT 203.105 242.66 246.855 243.89 ;
      RECT 179.775 243.89 269.545 246.35 ;
      RECT 179.775 246.35 292.35 246.55 ;
      RECT 179.775 246.55 262.715 247.58 ;
      RECT 1.15 247.58 80.945 247.78 ;
      RECT 136.815 247.58 262.715 249.01 ;
      RECT 0 247.78 80.945 248.81 ;
      RECT 1.15 248.81 81.765 250.24 ;
      RECT 0 249.01 1.15 250.04 ;
      RECT 136.815 249.01 251.05 251.27 ;
      RECT 0 250.24 81.765 251.27 ;
      RECT 1.15 251.27 251.05 251.47 ;
      RECT 40.875 251.47 183.895 252.7 ;
      RECT 198.27 251.47 251.05 252.7 ;
      RECT 200.265 252.7 251.05 253.93 ;
      RECT 205.1 253.93 251.05 255.16 ;
      RECT 207.3 255.16 251.05 256.39 ;
      RECT 209.73 256.39 251.05 257.42 ;
      RECT 209.73 257.42 253.48 257.62 ;
      RECT 211.93 257.62 253.48 258.65 ;
      RECT 211.93 258.65 255.68 258.85 ;
      RECT 213.925 258.85 255.68 259.88 ;
      RECT 213.925 259.88 257.675 260.08 ;
    LAYER TopMetal1 ;
      RECT 7.1 0.95 292.4 70.25 ;
      RECT 7.1 70.25 220.4 142.25 ;
      RECT 145.37 142.25 147.37 145.15 ;
      RECT 159.8 187.42 195.5 223.12 ;
      RECT 195.5 204.27 198.2 206.27 ;
    LAYER TopMetal2 ;
      RECT 1 1 11 14 ;
      RECT 27 1 105 11 ;
      RECT 105 1 167 14 ;
      RECT 183 1 248 11 ;
      RECT 248 1 274 24 ;
      RECT 274 1 284 40 ;
      RECT 27 11 89 27 ;
      RECT 183 11 232 27 ;
      RECT 1 14 27 27 ;
      RECT 105 14 170 24 ;
      RECT 170 14 183 27 ;
      RECT 105 24 128 53 ;
      RECT 144 24 154 37 ;
      RECT 248 24 258 37 ;
      RECT 1 27 92 50 ;
      RECT 92 27 105 53 ;
      RECT 170 27 248 37 ;
      RECT 170 37 193 53 ;
      RECT 222 37 235 63 ;
      RECT 235 37 245 66 ;
      RECT 157 40 170 53 ;
      RECT 261 40 284 63 ;
      RECT 27 50 40 63 ;
      RECT 40 50 76 66 ;
      RECT 92 53 222 63 ;
      RECT 92 63 128 76 ;
      RECT 157 63 219 79 ;
      RECT 1 66 24 79 ;
      RECT 40 66 92 76 ;
      RECT 235 66 258 79 ;
      RECT 40 76 53 89 ;
      RECT 53 76 89 92 ;
      RECT 105 76 128 92 ;
      RECT 1 79 40 89 ;
      RECT 144 79 284 89 ;
      RECT 1 89 37 105 ;
      RECT 157 89 167 105 ;
      RECT 183 89 232 105 ;
      RECT 248 89 284 115 ;
      RECT 53 92 141 102 ;
      RECT 66 102 141 105 ;
      RECT 1 105 50 115 ;
      RECT 66 105 248 115 ;
      RECT 14 115 50 131 ;
      RECT 79 115 105 128 ;
      RECT 105 115 128 131 ;
      RECT 144 115 222 128 ;
      RECT 222 115 284 144 ;
      RECT 50 118 63 131 ;
      RECT 144 128 154 144 ;
      RECT 170 128 183 141 ;
      RECT 183 128 193 144 ;
      RECT 14 131 40 141 ;
      RECT 40 131 76 144 ;
      RECT 105 131 144 144 ;
      RECT 14 141 24 157 ;
      RECT 1 144 14 157 ;
      RECT 40 144 167 154 ;
      RECT 183 144 274 154 ;
      RECT 274 144 284 180 ;
      RECT 40 154 63 180 ;
      RECT 79 154 167 167 ;
      RECT 183 154 258 170 ;
      RECT 1 157 40 180 ;
      RECT 92 167 167 170 ;
      RECT 92 170 274 180 ;
      RECT 1 180 50 196 ;
      RECT 92 180 128 196 ;
      RECT 144 180 258 193 ;
      RECT 66 183 92 196 ;
      RECT 144 193 157 206 ;
      RECT 157 193 193 209 ;
      RECT 209 193 258 232 ;
      RECT 1 196 144 206 ;
      RECT 258 196 271 222 ;
      RECT 271 196 284 206 ;
      RECT 1 206 66 219 ;
      RECT 66 206 115 222 ;
      RECT 131 206 141 222 ;
      RECT 157 209 209 232 ;
      RECT 1 219 27 232 ;
      RECT 27 219 50 235 ;
      RECT 66 222 157 232 ;
      RECT 258 222 284 232 ;
      RECT 1 232 11 245 ;
      RECT 66 232 102 248 ;
      RECT 118 232 209 245 ;
      RECT 209 232 219 248 ;
      RECT 235 232 248 245 ;
      RECT 248 232 258 248 ;
      RECT 274 232 284 258 ;
      RECT 27 235 66 245 ;
      RECT 27 245 50 258 ;
      RECT 131 245 193 258 ;
      RECT 14 248 27 258 ;
      RECT 66 248 115 258 ;
      RECT 209 248 232 258 ;
      RECT 248 248 274 258 ;
  END
END egret_tile

END LIBRARY
