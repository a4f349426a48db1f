# hop cell library
