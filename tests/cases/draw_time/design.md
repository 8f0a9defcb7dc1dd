# Design note

## Groups and their cells

Text above the section.

## Draw time

<!-- draw time, typed by doc/draw_time.py -->
Not typed yet.
<!-- end of draw time -->

## Current budget

Text below the section.
