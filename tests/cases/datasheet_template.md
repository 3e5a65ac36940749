# Datasheet case

## Corners

{{CORNERS}}

## Results

{{RESULTS}}
