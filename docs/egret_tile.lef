VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 226.87 ;
  ORIGIN 5.15 226.87 ;
  SIZE 293.5 BY 257.955 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 241.43 1.15 241.63 ;
    END
  END ref
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 240.61 1.15 240.81 ;
    END
  END cal
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 241.84 1.15 242.04 ;
    END
  END start
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.15 241.02 1.15 241.22 ;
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
        RECT 292.35 240.61 293.35 240.81 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 256.955 4.53 257.955 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 256.955 3.31 257.955 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 151.7 9.2 ;
      RECT 166.1 4.6 289.7 252.4 ;
      RECT 5.1 9.2 129.3 247.8 ;
      RECT 129.3 9.2 166.1 252.4 ;
      RECT 3.93 146.45 5.1 238.915 ;
      RECT 2.71 147.45 3.93 234.205 ;
      RECT 1.62 149.2 2.71 222.82 ;
      RECT 5.1 247.8 119.5 250.76 ;
      RECT 2.71 250.76 119.5 251.06 ;
      RECT 3.93 251.06 119.5 252.4 ;
      RECT 3.93 252.4 88.67 257.715 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 13.7 ;
      RECT 4.53 5.1 18.4 13.7 ;
      RECT 18.4 5.1 188 14.3 ;
      RECT 197.8 5.1 261.6 9.7 ;
      RECT 276 5.1 280 143.1 ;
      RECT 197.8 9.7 276 22.9 ;
      RECT 280 9.7 284.6 143.1 ;
      RECT 2.71 13.7 4.53 23.5 ;
      RECT 18.4 14.3 197.8 22.9 ;
      RECT 284.6 14.3 289.2 133.3 ;
      RECT 18.4 22.9 73 32.7 ;
      RECT 82.8 22.9 276 32.7 ;
      RECT 2.71 23.5 18.4 32.7 ;
      RECT 2.71 32.7 276 45.9 ;
      RECT 2.71 45.9 50 55.7 ;
      RECT 59.8 45.9 276 55.7 ;
      RECT 2.71 55.7 276 59.7 ;
      RECT 2.71 59.7 266.2 69.5 ;
      RECT 2.71 69.5 276 143.1 ;
      RECT 2.71 143.1 289.2 151.7 ;
      RECT 2.71 151.7 40.8 161.5 ;
      RECT 50.6 151.7 289.2 161.5 ;
      RECT 2.71 161.5 289.2 170.1 ;
      RECT 2.71 170.1 281.595 180.305 ;
      RECT 2.71 180.305 281.655 184.5 ;
      RECT 2.71 184.5 289.2 203.75 ;
      RECT 2.71 203.75 100.6 212.1 ;
      RECT 110.4 203.75 239.2 212.1 ;
      RECT 239.2 203.75 284.6 230.5 ;
      RECT 284.6 203.75 289.2 220.7 ;
      RECT 2.71 212.1 239.2 221.45 ;
      RECT 2.71 221.45 225.4 226.47 ;
      RECT 225.4 221.45 229.4 230.5 ;
      RECT 2.71 226.47 188.6 230.215 ;
      RECT 188.6 226.47 215.6 235.1 ;
      RECT 2.71 230.215 179.235 230.91 ;
      RECT 225.4 230.5 239.2 248.3 ;
      RECT 239.2 230.5 289.2 252.9 ;
      RECT 2.71 230.91 178.8 239.7 ;
      RECT 188.6 235.1 225.4 248.3 ;
      RECT 2.71 239.7 119.6 243.7 ;
      RECT 119.6 239.7 188.6 248.3 ;
      RECT 2.71 243.7 31.6 251.96 ;
      RECT 41.4 243.7 109.8 248.3 ;
      RECT 41.4 248.3 100.6 251.96 ;
      RECT 119.6 248.3 229.4 252.9 ;
      RECT 2.71 251.96 100.6 252.9 ;
      RECT 2.71 252.9 88.67 256.955 ;
      RECT 3.31 256.955 3.93 257.955 ;
      RECT 4.53 256.955 88.67 257.23 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 101.1 9.2 ;
      RECT 110.9 4.6 239.1 9.2 ;
      RECT 248.9 4.6 289.7 27 ;
      RECT 5.1 9.2 248.9 27 ;
      RECT 9.7 27 289.7 36.8 ;
      RECT 5.1 36.8 289.7 50 ;
      RECT 5.1 50 41.3 59.8 ;
      RECT 51.1 50 289.7 59.8 ;
      RECT 5.1 59.8 289.7 68.4 ;
      RECT 5.1 68.4 110.9 77.6 ;
      RECT 110.9 68.4 170.1 78.2 ;
      RECT 179.9 68.4 289.7 78.2 ;
      RECT 5.1 77.6 101.1 87.4 ;
      RECT 110.9 78.2 289.7 86.8 ;
      RECT 110.9 86.8 151.7 96.6 ;
      RECT 161.5 86.8 289.7 114.4 ;
      RECT 5.1 87.4 110.9 96.6 ;
      RECT 5.1 96.6 161.5 114.4 ;
      RECT 5.1 114.4 285.1 123.6 ;
      RECT 5.1 123.6 32.1 128.2 ;
      RECT 41.9 123.6 221.3 132.8 ;
      RECT 221.3 123.6 285.1 142 ;
      RECT 285.1 124.2 289.7 142 ;
      RECT 9.7 128.2 32.1 133.4 ;
      RECT 41.9 132.8 211.5 137.4 ;
      RECT 9.7 133.4 41.9 137.4 ;
      RECT 9.7 137.4 78.1 147.2 ;
      RECT 87.9 137.4 211.5 142.6 ;
      RECT 5.1 138 9.7 147.2 ;
      RECT 221.3 142 271.3 147.2 ;
      RECT 281.1 142 281.51 150.4 ;
      RECT 281.51 142 285.1 146.6 ;
      RECT 87.9 142.6 221.3 147.2 ;
      RECT 5.1 147.2 271.3 150.4 ;
      RECT 5.1 150.4 97.1 156.135 ;
      RECT 97.1 150.4 281.51 156.4 ;
      RECT 2.86 154.295 5.1 154.495 ;
      RECT 5.1 156.135 59.7 165.6 ;
      RECT 69.5 156.135 87.3 165.6 ;
      RECT 97.1 156.4 289.7 165.6 ;
      RECT 5.1 165.6 267.3 174.2 ;
      RECT 267.3 165.6 289.7 211 ;
      RECT 5.1 174.2 32.1 185.815 ;
      RECT 41.9 174.2 267.3 185.815 ;
      RECT 2.91 184.81 5.1 185.53 ;
      RECT 5.1 185.815 267.3 189.225 ;
      RECT 5.1 189.225 257.5 197.8 ;
      RECT 5.1 197.8 267.3 211 ;
      RECT 5.1 211 133.3 215.6 ;
      RECT 146.47 211 285.7 215.6 ;
      RECT 285.7 211 289.7 234 ;
      RECT 5.1 215.6 36.7 224.47 ;
      RECT 46.5 215.6 133.3 224.47 ;
      RECT 146.47 215.6 275.9 223.18 ;
      RECT 145.47 223.18 275.9 224.47 ;
      RECT 3.93 224.47 275.9 225.4 ;
      RECT 3.93 225.4 285.7 225.67 ;
      RECT 2.71 225.67 285.7 226.27 ;
      RECT 2.86 226.27 285.7 227.175 ;
      RECT 4.08 227.175 285.7 227.585 ;
      RECT 5.39 227.585 285.7 234 ;
      RECT 5.39 234 285.1 235.44 ;
      RECT 5.39 235.44 27.5 239.2 ;
      RECT 37.3 235.44 285.1 243.8 ;
      RECT 5.1 239.2 27.5 243.8 ;
      RECT 5.1 243.8 239.7 247.8 ;
      RECT 239.7 243.8 289.7 252.4 ;
      RECT 5.3 247.8 87.9 252.26 ;
      RECT 87.9 247.8 229.9 252.4 ;
      RECT 5.3 252.26 7.25 252.42 ;
      RECT 7.05 252.42 7.25 257.49 ;
    LAYER Metal4 ;
      RECT 202.945 0 203.975 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 202.745 1 204.175 5.1 ;
      RECT 213.815 1 214.015 5.1 ;
      RECT 240.875 1 241.075 5.1 ;
      RECT 4.6 5.1 86.8 9.7 ;
      RECT 96.6 5.1 178.8 9.7 ;
      RECT 188.6 5.1 284.6 9.7 ;
      RECT 4.6 9.7 289.2 13.7 ;
      RECT 9.2 13.7 289.2 23.5 ;
      RECT 4.6 23.5 289.2 78.1 ;
      RECT 4.6 78.1 151.2 87.9 ;
      RECT 161 78.1 289.2 87.9 ;
      RECT 4.6 87.9 146.27 147.1 ;
      RECT 146.27 87.9 289.2 151.7 ;
      RECT 6.38 147.1 146.27 193.7 ;
      RECT 146.27 151.7 280.845 161.5 ;
      RECT 146.27 161.5 289.2 197.7 ;
      RECT 2.65 185.07 6.38 185.27 ;
      RECT 4.6 193.7 146.27 206.9 ;
      RECT 146.27 197.7 284.6 212.1 ;
      RECT 9.2 206.9 146.27 211.5 ;
      RECT 9.2 211.5 137.4 216.7 ;
      RECT 146.27 212.1 289.2 228.16 ;
      RECT 4.6 216.7 137.4 228.16 ;
      RECT 4.6 228.16 289.2 234.5 ;
      RECT 5.3 234.5 289.2 243.7 ;
      RECT 5.3 243.7 169.255 248.3 ;
      RECT 169.255 243.7 284.6 249.055 ;
      RECT 5.3 248.3 87.4 250.62 ;
      RECT 87.4 248.3 160.4 252.9 ;
      RECT 174.8 249.055 284.6 252.9 ;
      RECT 5.3 250.62 7.05 252.21 ;
      RECT 7.05 250.62 7.25 257.28 ;
    LAYER Metal5 ;
      RECT 6.15 0 293.35 71.2 ;
      RECT 2.71 0.5 6.15 1.5 ;
      RECT 6.15 71.2 221.35 143.2 ;
      RECT 145.76 143.2 146.98 145.13 ;
      RECT 2.71 184.67 159.05 185.67 ;
      RECT 159.05 184.67 178.15 192.865 ;
      RECT 178.15 186.67 196.25 192.865 ;
      RECT 196.25 192.665 273.925 192.865 ;
      RECT 159.05 192.865 196.25 223.87 ;
      RECT 204.745 192.865 273.925 194.095 ;
      RECT 205.975 194.095 273.925 194.505 ;
      RECT 209.255 194.505 273.925 194.915 ;
      RECT 210.485 194.915 273.925 195.325 ;
      RECT 210.895 195.325 273.925 195.735 ;
      RECT 273.925 195.535 275.565 196.145 ;
      RECT 213.765 195.735 273.925 196.145 ;
      RECT 214.175 196.145 275.565 196.965 ;
      RECT 218.275 196.965 275.565 197.375 ;
      RECT 218.685 197.375 275.565 197.785 ;
      RECT 219.505 197.785 275.565 198.195 ;
      RECT 219.915 198.195 275.565 198.605 ;
      RECT 220.325 198.605 275.565 199.015 ;
      RECT 221.555 199.015 275.565 199.425 ;
      RECT 222.375 199.425 275.565 199.835 ;
      RECT 275.565 199.635 279.665 200.245 ;
      RECT 222.785 199.835 275.565 200.245 ;
      RECT 227.295 200.245 279.665 200.655 ;
      RECT 228.525 200.655 279.665 201.065 ;
      RECT 228.935 201.065 279.665 201.275 ;
      RECT 228.935 201.275 280.895 201.475 ;
      RECT 229.345 201.475 256.295 201.885 ;
      RECT 237.955 201.885 250.965 202.295 ;
      RECT 196.25 204.66 198.18 205.88 ;
      RECT 1.15 240.61 112.105 240.81 ;
      RECT 240.825 240.61 292.35 240.81 ;
      RECT 0 240.81 112.105 241.02 ;
      RECT 240.825 240.81 257.525 244.91 ;
      RECT 1.15 241.02 113.335 241.22 ;
      RECT 0 241.22 113.335 241.43 ;
      RECT 1.15 241.43 225.955 242.04 ;
      RECT 0 241.63 1.15 241.84 ;
      RECT 5.25 242.04 225.955 242.45 ;
      RECT 7 242.45 225.955 242.66 ;
      RECT 7 242.66 240.825 242.86 ;
      RECT 9.64 242.86 240.825 243.27 ;
      RECT 14.28 243.27 240.825 243.68 ;
      RECT 18.92 243.68 240.825 244.09 ;
      RECT 23.56 244.09 240.825 244.5 ;
      RECT 32.84 244.5 240.825 244.91 ;
      RECT 37.48 244.91 257.525 245.32 ;
      RECT 42.12 245.32 253.425 245.73 ;
      RECT 46.76 245.73 253.425 246.14 ;
      RECT 56.04 246.14 253.425 246.55 ;
      RECT 60.68 246.55 253.425 246.96 ;
      RECT 65.32 246.96 253.425 247.37 ;
      RECT 69.96 247.37 230.465 247.78 ;
      RECT 74.6 247.78 230.465 248.19 ;
      RECT 79.24 248.19 230.465 248.6 ;
      RECT 83.88 248.6 230.465 249.01 ;
    LAYER TopMetal1 ;
      RECT 7.1 0.95 292.4 70.25 ;
      RECT 7.1 70.25 220.4 142.25 ;
      RECT 145.37 142.25 147.37 145.15 ;
      RECT 159.8 187.42 195.5 223.12 ;
      RECT 195.5 204.27 198.2 206.27 ;
    LAYER TopMetal2 ;
      RECT 1 1 11 11 ;
      RECT 27 1 50 14 ;
      RECT 79 1 248 11 ;
      RECT 248 1 271 14 ;
      RECT 79 11 193 27 ;
      RECT 209 11 232 27 ;
      RECT 14 14 79 27 ;
      RECT 248 14 284 24 ;
      RECT 248 24 258 40 ;
      RECT 274 24 284 40 ;
      RECT 1 27 248 37 ;
      RECT 14 37 50 53 ;
      RECT 66 37 102 53 ;
      RECT 118 37 128 53 ;
      RECT 144 37 193 53 ;
      RECT 222 37 232 53 ;
      RECT 248 40 284 50 ;
      RECT 248 50 271 66 ;
      RECT 1 53 40 63 ;
      RECT 40 53 222 76 ;
      RECT 222 53 248 89 ;
      RECT 1 63 24 79 ;
      RECT 248 66 284 89 ;
      RECT 40 76 50 92 ;
      RECT 66 76 170 89 ;
      RECT 170 76 206 92 ;
      RECT 1 79 40 92 ;
      RECT 79 89 105 102 ;
      RECT 105 89 118 115 ;
      RECT 118 89 128 118 ;
      RECT 128 89 154 102 ;
      RECT 222 89 232 105 ;
      RECT 248 89 258 105 ;
      RECT 274 89 284 118 ;
      RECT 1 92 53 115 ;
      RECT 53 92 63 118 ;
      RECT 170 92 222 105 ;
      RECT 79 102 89 118 ;
      RECT 170 105 274 118 ;
      RECT 1 115 37 131 ;
      RECT 53 118 102 131 ;
      RECT 118 118 131 128 ;
      RECT 131 118 141 131 ;
      RECT 157 118 274 131 ;
      RECT 274 118 284 183 ;
      RECT 1 131 92 141 ;
      RECT 92 131 115 144 ;
      RECT 131 131 248 141 ;
      RECT 248 131 274 154 ;
      RECT 14 141 24 157 ;
      RECT 53 141 66 154 ;
      RECT 66 141 76 157 ;
      RECT 131 141 141 157 ;
      RECT 157 141 232 154 ;
      RECT 92 144 131 157 ;
      RECT 170 154 219 170 ;
      RECT 248 154 258 183 ;
      RECT 1 157 50 170 ;
      RECT 66 157 154 167 ;
      RECT 235 157 248 183 ;
      RECT 79 167 154 170 ;
      RECT 1 170 40 180 ;
      RECT 40 170 63 183 ;
      RECT 79 170 235 183 ;
      RECT 1 180 14 193 ;
      RECT 14 180 24 196 ;
      RECT 40 183 209 193 ;
      RECT 209 183 261 206 ;
      RECT 261 183 284 245 ;
      RECT 40 193 115 206 ;
      RECT 157 193 193 209 ;
      RECT 14 196 40 206 ;
      RECT 14 206 89 222 ;
      RECT 222 206 232 235 ;
      RECT 232 206 245 219 ;
      RECT 118 209 206 222 ;
      RECT 1 222 183 232 ;
      RECT 183 222 222 245 ;
      RECT 248 222 261 232 ;
      RECT 1 232 167 245 ;
      RECT 222 235 245 245 ;
  END
END egret_tile

END LIBRARY
