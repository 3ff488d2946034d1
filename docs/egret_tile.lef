VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_tile
  CLASS BLOCK ;
  FOREIGN egret_tile 5.15 226.87 ;
  ORIGIN 5.15 226.87 ;
  SIZE 293.5 BY 271.305 ;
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
        RECT 292.35 248.81 293.35 249.01 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.93 270.305 4.53 271.305 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 2.71 270.305 3.31 271.305 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 5.1 4.6 78.1 9.2 ;
      RECT 87.9 4.6 289.7 128.2 ;
      RECT 5.1 9.2 87.9 128.2 ;
      RECT 9.7 128.2 289.7 137.4 ;
      RECT 9.7 137.4 101.1 138 ;
      RECT 110.9 137.4 142.5 146.45 ;
      RECT 156.9 137.4 271.9 202.775 ;
      RECT 271.9 137.4 289.7 266.2 ;
      RECT 5.1 138 101.1 146.45 ;
      RECT 3.93 146.45 156.9 147.45 ;
      RECT 2.71 147.45 156.9 149.2 ;
      RECT 1.62 149.2 156.9 202.775 ;
      RECT 1.62 202.775 262.1 211.6 ;
      RECT 1.62 211.6 138.5 222.82 ;
      RECT 138.5 211.6 271.9 260.95 ;
      RECT 2.71 222.82 138.5 235.435 ;
      RECT 3.93 235.435 138.5 240.145 ;
      RECT 5.1 240.145 138.5 252.4 ;
      RECT 5.1 252.4 64.3 260.95 ;
      RECT 74.1 252.4 128.7 260.95 ;
      RECT 2.71 260.95 271.9 262.95 ;
      RECT 3.93 262.95 271.9 266.2 ;
      RECT 3.93 266.2 265.265 269.605 ;
      RECT 3.93 269.605 180.745 271.305 ;
    LAYER Metal2 ;
      RECT 2.71 0 4.53 9.7 ;
      RECT 4.53 5.1 215.6 9.7 ;
      RECT 225.4 5.1 270.8 9.7 ;
      RECT 2.71 9.7 82.8 41.3 ;
      RECT 82.8 9.7 289.2 51.1 ;
      RECT 2.71 41.3 73 51.1 ;
      RECT 2.71 51.1 289.2 114.9 ;
      RECT 2.71 114.9 4.53 129.3 ;
      RECT 13.8 114.9 289.2 119.5 ;
      RECT 18.4 119.5 289.2 129.3 ;
      RECT 2.71 129.3 289.2 137.9 ;
      RECT 2.71 137.9 82.8 147.1 ;
      RECT 82.8 137.9 128.2 147.7 ;
      RECT 138 137.9 289.2 266.7 ;
      RECT 2.71 147.1 73 156.9 ;
      RECT 82.8 147.7 138 220.7 ;
      RECT 2.71 156.9 46 179.3 ;
      RECT 46 156.9 82.8 189.1 ;
      RECT 2.71 179.3 34.315 189.1 ;
      RECT 2.71 189.1 82.8 220.7 ;
      RECT 2.71 220.7 86.8 228.89 ;
      RECT 96.6 220.7 138 252.9 ;
      RECT 2.71 228.89 96.6 252.9 ;
      RECT 2.71 252.9 22.4 262.7 ;
      RECT 32.2 252.9 133.4 262.1 ;
      RECT 133.4 252.9 138 266.7 ;
      RECT 32.2 262.1 36.2 266.7 ;
      RECT 46 262.1 100.6 266.7 ;
      RECT 115 262.1 123.6 266.7 ;
      RECT 2.71 262.7 4.53 270.305 ;
      RECT 4.53 262.7 32.2 266.7 ;
      RECT 181.745 266.7 265.265 269.12 ;
      RECT 3.31 270.305 3.93 271.305 ;
    LAYER Metal3 ;
      RECT 2.91 0.64 3.11 1.36 ;
      RECT 5.1 4.6 13.7 9.2 ;
      RECT 23.5 4.6 45.9 9.2 ;
      RECT 60.3 4.6 87.3 9.2 ;
      RECT 97.1 4.6 119.5 9.2 ;
      RECT 129.3 4.6 147.1 9.2 ;
      RECT 156.9 4.6 174.7 9.2 ;
      RECT 184.5 4.6 220.7 9.2 ;
      RECT 230.5 4.6 248.3 9.2 ;
      RECT 258.1 4.6 280.5 9.2 ;
      RECT 5.1 9.2 50.5 13.8 ;
      RECT 60.3 9.2 235.1 13.8 ;
      RECT 235.1 9.2 289.7 55.2 ;
      RECT 5.1 13.8 235.1 22.4 ;
      RECT 5.1 22.4 225.3 32.2 ;
      RECT 5.1 32.2 235.1 40.8 ;
      RECT 9.7 40.8 235.1 55.2 ;
      RECT 5.1 55.2 289.7 68.4 ;
      RECT 5.1 68.4 96.5 78.2 ;
      RECT 106.3 68.4 285.1 78.2 ;
      RECT 5.1 78.2 289.7 96 ;
      RECT 5.1 96 285.1 109.8 ;
      RECT 5.1 109.8 128.7 119.6 ;
      RECT 138.5 109.8 285.1 156.545 ;
      RECT 285.1 110.4 289.7 132.8 ;
      RECT 5.1 119.6 138.5 156.545 ;
      RECT 285.1 142.6 289.7 252.4 ;
      RECT 2.86 154.295 5.1 154.495 ;
      RECT 5.1 156.545 18.3 165.6 ;
      RECT 32.7 156.545 285.1 165.6 ;
      RECT 5.1 165.6 285.1 192.6 ;
      RECT 2.91 184.81 5.1 185.53 ;
      RECT 5.1 192.6 32.1 202.4 ;
      RECT 41.9 192.6 262.7 197.2 ;
      RECT 262.7 192.6 281.1 220.2 ;
      RECT 281.1 192.6 285.1 262.2 ;
      RECT 51.1 197.2 262.7 201.8 ;
      RECT 55.7 201.8 262.7 206.4 ;
      RECT 5.1 202.4 41.3 207 ;
      RECT 55.7 206.4 197.7 211.6 ;
      RECT 207.5 206.4 252.9 215.66 ;
      RECT 5.1 207 45.9 211.6 ;
      RECT 5.1 211.6 14.3 215.6 ;
      RECT 14.3 211.6 197.7 215.66 ;
      RECT 14.3 215.66 262.7 220.2 ;
      RECT 14.3 220.2 271.3 224.47 ;
      RECT 3.93 224.47 271.3 225.67 ;
      RECT 2.71 225.67 271.3 226.27 ;
      RECT 2.86 226.27 271.3 227.175 ;
      RECT 4.08 227.175 271.3 227.585 ;
      RECT 5.39 227.585 271.3 230 ;
      RECT 5.39 230 281.1 235.44 ;
      RECT 5.8 235.44 165.5 235.85 ;
      RECT 179.9 235.44 281.1 243.8 ;
      RECT 6.62 235.85 165.5 236.26 ;
      RECT 7.03 236.26 165.5 236.67 ;
      RECT 8.985 236.67 165.5 237.08 ;
      RECT 9.7 237.08 165.5 243.8 ;
      RECT 9.7 243.8 281.1 248.4 ;
      RECT 5.1 248.4 55.7 261.6 ;
      RECT 55.7 248.4 262.7 264.15 ;
      RECT 262.7 248.4 281.1 266.2 ;
      RECT 9.7 261.6 18.3 266.2 ;
      RECT 28.1 261.6 45.9 266.2 ;
      RECT 281.1 262.2 289.7 266.2 ;
      RECT 55.7 264.15 183.645 266.2 ;
      RECT 183.645 264.15 183.845 269.38 ;
    LAYER Metal4 ;
      RECT 202.945 0 203.975 1 ;
      RECT 2.65 0.9 3.37 1.1 ;
      RECT 202.745 1 204.175 9.7 ;
      RECT 213.815 1 214.015 9.7 ;
      RECT 240.875 1 241.075 5.1 ;
      RECT 4.6 5.1 91.4 9.7 ;
      RECT 105.8 5.1 202.745 9.7 ;
      RECT 214.015 5.1 224.8 9.7 ;
      RECT 234.6 5.1 289.2 41.9 ;
      RECT 4.6 9.7 96 14.3 ;
      RECT 105.8 9.7 234.6 41.9 ;
      RECT 4.6 14.3 82.8 32.1 ;
      RECT 82.8 14.3 105.8 41.9 ;
      RECT 4.6 32.1 73 41.9 ;
      RECT 4.6 41.9 289.2 82.7 ;
      RECT 9.2 82.7 213.815 92.5 ;
      RECT 213.815 82.7 289.2 91.9 ;
      RECT 213.815 91.9 284.6 101.7 ;
      RECT 4.6 92.5 213.815 128.7 ;
      RECT 213.815 101.7 289.2 156.3 ;
      RECT 4.6 128.7 204.175 137.9 ;
      RECT 13.8 137.9 204.175 138.5 ;
      RECT 13.8 138.5 213.815 147.7 ;
      RECT 9.2 147.7 213.815 151.345 ;
      RECT 6.38 151.345 213.815 156.3 ;
      RECT 6.38 156.3 137.4 166.1 ;
      RECT 146.27 156.3 289.2 162.86 ;
      RECT 146.27 162.86 206.635 172.065 ;
      RECT 218.325 162.86 289.2 170.1 ;
      RECT 6.38 166.1 146.27 170.1 ;
      RECT 6.38 170.1 105.295 179.3 ;
      RECT 105.295 170.1 137.4 179.9 ;
      RECT 218.325 170.1 284.6 179.9 ;
      RECT 146.27 172.065 218.325 179.9 ;
      RECT 6.38 179.3 92.785 186.47 ;
      RECT 105.295 179.9 289.2 189.1 ;
      RECT 2.65 185.07 6.38 185.27 ;
      RECT 9.2 186.47 92.785 189.1 ;
      RECT 9.2 189.1 289.2 198.3 ;
      RECT 4.6 198.3 289.2 225.3 ;
      RECT 4.6 225.3 178.8 235.1 ;
      RECT 186.885 225.3 289.2 234.5 ;
      RECT 186.885 234.5 284.6 244.3 ;
      RECT 4.6 235.1 186.885 244.3 ;
      RECT 4.6 244.3 156.4 262.1 ;
      RECT 156.4 244.3 262.2 262.51 ;
      RECT 262.2 244.3 289.2 266.7 ;
      RECT 4.6 262.1 68.4 266.7 ;
      RECT 78.2 262.1 146.6 266.7 ;
      RECT 156.4 262.51 183.645 266.7 ;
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
      RECT 188.465 243.89 256.135 245.12 ;
      RECT 188.465 245.12 260.855 246.35 ;
      RECT 1.15 246.35 80.945 246.55 ;
      RECT 181.43 246.35 260.855 247.78 ;
      RECT 0 246.55 80.945 247.58 ;
      RECT 1.15 247.58 40.875 250.24 ;
      RECT 40.875 247.58 81.765 251.27 ;
      RECT 0 247.78 1.15 248.81 ;
      RECT 181.43 247.78 183.895 251.47 ;
      RECT 200.13 247.78 260.855 248.81 ;
      RECT 200.13 248.81 292.35 249.01 ;
      RECT 0 249.01 1.15 250.04 ;
      RECT 204.795 249.01 257.525 250.24 ;
      RECT 81.765 250.04 171.145 251.27 ;
      RECT 206.96 250.24 257.525 251.47 ;
      RECT 40.875 251.27 181.43 251.47 ;
      RECT 211.715 251.47 257.525 259.88 ;
      RECT 136.815 259.88 260.775 260.08 ;
    LAYER TopMetal1 ;
      RECT 7.1 0.95 292.4 70.25 ;
      RECT 7.1 70.25 220.4 142.25 ;
      RECT 145.37 142.25 147.37 145.15 ;
      RECT 159.8 187.42 195.5 223.12 ;
      RECT 195.5 204.27 198.2 206.27 ;
    LAYER TopMetal2 ;
      RECT 1 1 63 11 ;
      RECT 79 1 102 11 ;
      RECT 118 1 183 11 ;
      RECT 183 1 206 14 ;
      RECT 222 1 274 11 ;
      RECT 274 1 284 24 ;
      RECT 14 11 63 14 ;
      RECT 79 11 89 27 ;
      RECT 118 11 128 27 ;
      RECT 144 11 167 27 ;
      RECT 222 11 248 24 ;
      RECT 248 11 258 40 ;
      RECT 14 14 40 24 ;
      RECT 40 14 79 27 ;
      RECT 105 14 118 27 ;
      RECT 183 14 222 24 ;
      RECT 14 24 24 66 ;
      RECT 196 24 222 37 ;
      RECT 222 24 232 40 ;
      RECT 1 27 14 63 ;
      RECT 40 27 157 37 ;
      RECT 157 27 180 40 ;
      RECT 258 27 271 40 ;
      RECT 53 37 141 53 ;
      RECT 196 37 206 53 ;
      RECT 24 40 37 66 ;
      RECT 157 40 196 53 ;
      RECT 222 40 284 50 ;
      RECT 222 50 271 63 ;
      RECT 53 53 222 63 ;
      RECT 53 63 115 79 ;
      RECT 131 63 196 76 ;
      RECT 196 63 258 79 ;
      RECT 14 66 53 79 ;
      RECT 274 66 284 102 ;
      RECT 131 76 180 89 ;
      RECT 1 79 131 89 ;
      RECT 196 79 274 102 ;
      RECT 1 89 50 105 ;
      RECT 66 89 102 105 ;
      RECT 118 89 128 105 ;
      RECT 144 89 167 102 ;
      RECT 144 102 154 118 ;
      RECT 196 102 258 118 ;
      RECT 1 105 105 115 ;
      RECT 105 105 144 118 ;
      RECT 170 105 196 128 ;
      RECT 1 115 50 131 ;
      RECT 66 115 79 128 ;
      RECT 79 115 89 131 ;
      RECT 105 118 170 128 ;
      RECT 196 118 284 128 ;
      RECT 105 128 157 141 ;
      RECT 157 128 180 144 ;
      RECT 196 128 232 144 ;
      RECT 248 128 271 154 ;
      RECT 1 131 27 141 ;
      RECT 27 131 63 144 ;
      RECT 79 131 105 141 ;
      RECT 1 141 11 154 ;
      RECT 79 141 89 154 ;
      RECT 105 141 141 157 ;
      RECT 27 144 79 154 ;
      RECT 157 144 248 154 ;
      RECT 271 144 284 167 ;
      RECT 27 154 76 157 ;
      RECT 157 154 245 170 ;
      RECT 261 154 271 183 ;
      RECT 14 157 76 167 ;
      RECT 92 157 157 170 ;
      RECT 14 167 24 170 ;
      RECT 40 167 76 183 ;
      RECT 1 170 11 193 ;
      RECT 11 170 24 180 ;
      RECT 92 170 157 180 ;
      RECT 157 170 222 193 ;
      RECT 222 170 261 183 ;
      RECT 92 180 118 193 ;
      RECT 118 180 141 196 ;
      RECT 27 183 92 193 ;
      RECT 222 183 284 206 ;
      RECT 27 193 102 196 ;
      RECT 157 193 180 209 ;
      RECT 196 193 206 209 ;
      RECT 14 196 66 206 ;
      RECT 66 196 102 209 ;
      RECT 118 196 144 206 ;
      RECT 144 196 157 209 ;
      RECT 14 206 50 222 ;
      RECT 118 206 128 219 ;
      RECT 222 206 245 222 ;
      RECT 274 206 284 258 ;
      RECT 1 209 14 222 ;
      RECT 66 209 118 219 ;
      RECT 144 209 222 222 ;
      RECT 66 219 89 235 ;
      RECT 105 219 115 235 ;
      RECT 1 222 66 235 ;
      RECT 131 222 183 232 ;
      RECT 183 222 245 235 ;
      RECT 261 222 274 258 ;
      RECT 131 232 167 245 ;
      RECT 1 235 131 245 ;
      RECT 183 235 261 245 ;
      RECT 1 245 11 258 ;
      RECT 27 245 154 258 ;
      RECT 196 245 261 258 ;
      RECT 170 248 180 258 ;
  END
END egret_tile

END LIBRARY
