//! puktrip command line

fn main() {
    println!("puktrip");
}
