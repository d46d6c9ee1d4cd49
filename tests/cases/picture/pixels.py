# Pixel count of one colour
import sys

import klayout.lay as lay

picture = lay.PixelBuffer.read_png(sys.argv[1])
colour = int(sys.argv[2], 16) | 0xff000000
count = 0
for y in range(picture.height()):
    for x in range(picture.width()):
        if picture.pixel(x, y) | 0xff000000 == colour:
            count += 1
print(count)
