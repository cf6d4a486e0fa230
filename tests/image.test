# Image reader, writer and marker tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common image} {
    source [file join $::tewa::root tcl $part.tcl]
}
set imageScratch [file join $::tewa::root build tests image]
file delete -force $imageScratch
file mkdir $imageScratch
set imageCases [file join $::tewa::root tests cases]

# Write bytes into the scratch folder
proc imageFile {name data} {
    set file [file join $::imageScratch $name]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
    return $file
}

# Read a file and give the error with the scratch folder cut off
proc imageError {name data} {
    set file [imageFile $name $data]
    if {![catch {::tewa::image::read $file} message]} {
        return "read without error: $message"
    }
    return [string map [list $::imageScratch/ {}] $message]
}

proc imageBytes {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    return $data
}

set imageSmall [dict create width 3 height 2 rows {{1 0 0} {0 1 1}}]

# Reading

test image-read-plain-1 {a committed plain image reads row 0 first} -body {
    ::tewa::image::read [file join $imageCases label_cornergap_image.pbm]
} -result {width 5 height 5 rows {{0 0 0 0 0} {0 1 1 0 0} {0 1 0 1 0} {0 0 1 1 0} {1 0 0 0 0}}}

test image-read-plain-2 {plain pixels may run together or be spread over lines} -body {
    list [::tewa::image::read [imageFile joined.pbm "P1\n3 2\n100011\n"]] \
        [::tewa::image::read [imageFile spread.pbm "P1 3\n2\n1 0\n0 0 1\r\n  1"]]
} -result {{width 3 height 2 rows {{1 0 0} {0 1 1}}} {width 3 height 2 rows {{1 0 0} {0 1 1}}}}

test image-read-plain-3 {tabs, form feeds and vertical tabs are white space} -body {
    ::tewa::image::read [imageFile blanks.pbm "P1\t3\f2\v1\t0\t0\f0\v1 1"]
} -result {width 3 height 2 rows {{1 0 0} {0 1 1}}}

test image-garbled-control {a NUL byte in the raster is shown by its code} -body {
    imageError nul.pbm "P1\n3 2\n1 0 0\n0\x001 1\n"
} -result {nul.pbm:4: unexpected character '\x00' in the raster}

test image-garbled-nbsp {a no-break space is not white space in a PBM file} -body {
    imageError nbsp.pbm "P1\n3 2\n1 0 0\n0\xa01 1\n"
} -result {nbsp.pbm:4: unexpected character '\xa0' in the raster}

test image-read-comments-1 {comments are read after white space anywhere in the header} -body {
    ::tewa::image::read [imageFile comments.pbm "P1 # one\n# two\n3 # three\n2 # four\n# five\n100\n011\n"]
} -result {width 3 height 2 rows {{1 0 0} {0 1 1}}}

test image-read-raw-1 {a raw image reads its rows and ignores the bits that pad each byte} -body {
    ::tewa::image::read [imageFile raw.pbm "P4\n# raw\n3 2\n[binary format B8B8 10011111 01100001]"]
} -result {width 3 height 2 rows {{1 0 0} {0 1 1}}}

test image-read-raw-2 {a raw row of nine pixels takes two bytes} -body {
    ::tewa::image::read [imageFile raw9.pbm "P4 9 1\n[binary format B16 1000000011111111]"]
} -result {width 9 height 1 rows {{1 0 0 0 0 0 0 0 1}}}

# Garbled and missing files

test image-garbled-missing {a missing file is an error that names it} -body {
    catch {::tewa::image::read [file join $imageScratch none.pbm]} message
    string map [list $imageScratch/ {}] $message
} -result {cannot read image none.pbm: no such file}

test image-garbled-folder {a folder is not an image} -body {
    catch {::tewa::image::read $imageScratch} message
    string map [list $imageScratch {FOLDER}] $message
} -result {cannot read image FOLDER: not a readable file}

test image-garbled-empty {an empty file is not an image} -body {
    imageError empty.pbm {}
} -result {empty.pbm:1: empty file, not a PBM image}

test image-garbled-magic-1 {a grey map is not a bitmap} -body {
    imageError grey.pbm "P2\n3 2\n255\n"
} -result {grey.pbm:1: starts with 'P2', not P1 or P4, so it is not a PBM image}

test image-garbled-magic-2 {the magic number is case sensitive} -body {
    imageError lower.pbm "p1\n3 2\n100011\n"
} -result {lower.pbm:1: starts with 'p1', not P1 or P4, so it is not a PBM image}

test image-garbled-magic-3 {the magic number needs white space after it} -body {
    imageError glued.pbm "P13 2\n100011\n"
} -result {glued.pbm:1: no white space before the width}

test image-garbled-size-1 {a width of zero is out of range} -body {
    imageError zero.pbm "P1\n0 2\n"
} -result {zero.pbm:2: width 0 is out of range (1 to 100000 pixels)}

test image-garbled-size-2 {a height that is not a number} -body {
    imageError letters.pbm "P1\n3\n# height\ntwo\n100011\n"
} -result {letters.pbm:4: bad height 'two' (a whole number of pixels)}

test image-garbled-size-3 {a negative width} -body {
    imageError negative.pbm "P1\n-3 2\n100011\n"
} -result {negative.pbm:2: bad width '-3' (a whole number of pixels)}

test image-garbled-size-4 {a header that ends before the height} -body {
    imageError short.pbm "P1\n3\n"
} -result {short.pbm:3: the header ends before the height}

test image-garbled-value {a pixel value other than 0 or 1} -body {
    imageError value.pbm "P1\n3 2\n1 0 0\n0 2 1\n"
} -result {value.pbm:4: pixel value '2' is not 0 or 1}

test image-garbled-character {a letter in the raster} -body {
    imageError letter.pbm "P1\n3 2\n1 0 0\n0 x 1\n"
} -result {letter.pbm:4: unexpected character 'x' in the raster}

test image-garbled-missing-pixels {a raster one pixel short} -body {
    imageError fewer.pbm "P1\n3 2\n1 0 0\n0 1\n\n"
} -result {fewer.pbm:4: missing pixels, the raster ends after 5 of the 6 of a 3 x 2 image}

test image-garbled-no-raster {a header with no raster} -body {
    imageError header.pbm "P1\n3 2"
} -result {header.pbm:2: missing pixels, the raster ends after 0 of the 6 of a 3 x 2 image}

test image-garbled-extra-pixels {a raster one pixel long} -body {
    imageError more.pbm "P1\n3 2\n1 0 0\n0 1 1\n\n1\n"
} -result {more.pbm:6: extra pixels after the 6 of a 3 x 2 image}

test image-garbled-comment-1 {a comment inside the raster} -body {
    imageError inside.pbm "P1\n3 2\n1 0 0 # first row\n0 1 1\n"
} -result {inside.pbm:3: comment in a bad place, inside the raster}

test image-garbled-comment-2 {a comment after the last pixel is still in the raster} -body {
    imageError after.pbm "P1\n3 2\n1 0 0\n0 1 1\n# end\n"
} -result {after.pbm:5: comment in a bad place, inside the raster}

test image-garbled-comment-3 {a comment touching a header field} -body {
    imageError touching.pbm "P1\n3#wide\n2\n100011\n"
} -result {touching.pbm:2: comment in a bad place, touching the width '3#wide' (a comment must follow white space in the header)}

test image-garbled-comment-4 {a comment touching the magic number} -body {
    imageError magic.pbm "P1#plain\n3 2\n100011\n"
} -result {magic.pbm:1: comment in a bad place, touching the field before the width}

test image-garbled-comment-5 {a comment after the height of a raw image, which the raster takes} -body {
    imageError rawcomment.pbm "P4\n3 2 # rows\n[binary format B8B8 10000000 01100000]"
} -result {rawcomment.pbm:2: comment in a bad place, after the white space that ends a raw header, where the raster begins}

test image-garbled-raw-short {a raw raster one byte short} -body {
    imageError rawshort.pbm "P4\n3 2\n[binary format B8 10000000]"
} -result {rawshort.pbm:2: missing pixels, the raw raster holds 1 of the 2 bytes of a 3 x 2 image}

test image-garbled-raw-long {a raw raster one byte long} -body {
    imageError rawlong.pbm "P4\n3 2\n[binary format B8B8B8 10000000 01100000 0]"
} -result {rawlong.pbm:2: extra bytes, the raw raster holds 3 bytes where a 3 x 2 image has 2}

test image-garbled-raw-header {a raw file that ends after the height} -body {
    imageError rawheader.pbm "P4\n3 2"
} -result {rawheader.pbm:2: missing pixels, the file ends after the header}

# Writing

test image-write-plain-1 {the plain writer says what wrote the file and puts one row a line} -body {
    imageBytes [::tewa::image::write [file join $imageScratch small.pbm] $imageSmall]
} -result "P1\n# Written by tewa (::tewa::image::write)\n3 2\n100\n011\n"

test image-write-raw-1 {the raw writer packs each row into whole bytes, padded with zeros} -body {
    set data [imageBytes [::tewa::image::write [file join $imageScratch small4.pbm] $imageSmall -raw]]
    set header [string range $data 0 end-2]
    binary scan [string range $data end-1 end] B8B8 first second
    list $header $first $second
} -result [list "P4\n# Written by tewa (::tewa::image::write)\n3 2\n" 10000000 01100000]

test image-write-comment {a comment replaces the writer's line} -body {
    set file [::tewa::image::write [file join $imageScratch comment.pbm] $imageSmall -comment "Generated by a test"]
    lindex [split [imageBytes $file] \n] 1
} -result {# Generated by a test}

test image-roundtrip-1 {images of several shapes read back as written, plain and raw} -body {
    expr {srand(11)}
    set wrong {}
    foreach {width height} {1 1  8 8  9 3  16 16  17 2  75 2  2 75} {
        set rows {}
        for {set row 0} {$row < $height} {incr row} {
            set pixels {}
            for {set column 0} {$column < $width} {incr column} {
                lappend pixels [expr {rand() < 0.5}]
            }
            lappend rows $pixels
        }
        set image [dict create width $width height $height rows $rows]
        foreach form {{} -raw} {
            set file [file join $imageScratch round${width}x$height[string trimleft $form -].pbm]
            ::tewa::image::write $file $image {*}$form
            if {[::tewa::image::read $file] ne $image} {
                lappend wrong "$width x $height $form"
            }
        }
    }
    set wrong
} -result {}

test image-roundtrip-2 {plain rows longer than 70 pixels are wrapped} -body {
    set image [::tewa::image::blank 75 1 1]
    set lines [split [imageBytes [::tewa::image::write [file join $imageScratch wide.pbm] $image]] \n]
    lmap line [lrange $lines 3 end-1] {string length $line}
} -result {70 5}

test image-write-bad-1 {a row of the wrong length is not written} -body {
    set file [file join $imageScratch badrow.pbm]
    set status [catch {::tewa::image::write $file {width 3 height 2 rows {{1 0 0} {0 1}}}} message]
    list $status [string map [list $imageScratch/ {}] $message] [file exists $file]
} -result {1 {image for badrow.pbm has width 3 but row 1 holds 2 pixels} 0}

test image-write-bad-2 {a pixel other than 0 or 1 is not written} -body {
    set file [file join $imageScratch badpixel.pbm]
    set status [catch {::tewa::image::write $file {width 2 height 1 rows {{1 x}}}} message]
    list $status [string map [list $imageScratch/ {}] $message] [file exists $file]
} -result {1 {image for badpixel.pbm has pixel 'x' in row 0, not 0 or 1} 0}

test image-write-bad-3 {rows that disagree with the height are not written} -body {
    set file [file join $imageScratch badheight.pbm]
    set status [catch {::tewa::image::write $file {width 1 height 3 rows {1 0}}} message]
    list $status [string map [list $imageScratch/ {}] $message] [file exists $file]
} -result {1 {image for badheight.pbm has height 3 but 2 rows} 0}

test image-write-bad-4 {an unknown option} -body {
    catch {::tewa::image::write [file join $imageScratch option.pbm] $imageSmall -plain} message
    set message
} -result {image::write: unknown option '-plain' (-raw or -comment TEXT)}

test image-write-bad-5 {something that is not an image dict} -body {
    catch {::tewa::image::write [file join $imageScratch notdict.pbm] {1 0 0}} message
    string map [list $imageScratch/ {}] $message
} -result {image for notdict.pbm is not an image (a dict of width, height and rows)}

# Markers

test image-marker-pixel-1 {one pixel marks the image, which is u; the row comes first} -body {
    set result [::tewa::image::markers 1,2 $imageSmall]
    list [dict get $result kind] [dict get $result u] [dict get $result m rows]
} -result {reconstruction {width 3 height 2 rows {{1 0 0} {0 1 1}}} {{0 0 0} {0 0 1}}}

test image-marker-pixel-2 {the last row and column are inside, with white space and leading zeros} -body {
    set image [::tewa::image::blank 10 9]
    list [lindex [dict get [::tewa::image::markers 08,09 $image] m rows] 8 9] \
        [lindex [dict get [::tewa::image::markers " 0 , 0 " $image] m rows] 0 0]
} -result {1 1}

test image-marker-pixel-3 {a row one past the last is outside} -body {
    catch {::tewa::image::markers 2,1 $imageSmall} message
    set message
} -result {marker 2,1 lies outside the 3 x 2 image (rows 0 to 1, columns 0 to 2)}

test image-marker-pixel-4 {a column one past the last is outside} -body {
    catch {::tewa::image::markers 1,3 $imageSmall} message
    set message
} -result {marker 1,3 lies outside the 3 x 2 image (rows 0 to 1, columns 0 to 2)}

test image-marker-pixel-5 {a negative row is outside} -body {
    catch {::tewa::image::markers -1,0 $imageSmall} message
    set message
} -result {marker -1,0 lies outside the 3 x 2 image (rows 0 to 1, columns 0 to 2)}

test image-marker-garbled-1 {a pixel marker with a word in it} -body {
    catch {::tewa::image::markers 1,x $imageSmall} message
    set message
} -result {bad marker '1,x': give ROW,COL (0-based), a PBM file of the image's size, or border}

test image-marker-garbled-2 {a pixel marker with three numbers} -body {
    catch {::tewa::image::markers 1,2,3 $imageSmall} message
    set message
} -result {bad marker '1,2,3': give ROW,COL (0-based), a PBM file of the image's size, or border}

test image-marker-garbled-3 {an empty marker} -body {
    catch {::tewa::image::markers {} $imageSmall} message
    set message
} -result {bad marker '': give ROW,COL (0-based), a PBM file of the image's size, or border}

test image-marker-garbled-4 {a marker file that does not exist} -body {
    catch {::tewa::image::markers [file join $imageScratch nomarker.pbm] $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {bad marker 'nomarker.pbm': no such file; give ROW,COL (0-based), a PBM file of the image's size, or border}

test image-marker-garbled-5 {a garbled marker file names its own line} -body {
    set file [imageFile markbad.pbm "P1\n3 2\n100\n01\n"]
    catch {::tewa::image::markers $file $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {markbad.pbm:4: missing pixels, the raster ends after 5 of the 6 of a 3 x 2 image}

test image-marker-garbled-6 {a border marker spelled otherwise} -body {
    catch {::tewa::image::markers Border $imageSmall} message
    set message
} -result {bad marker 'Border': no such file; give ROW,COL (0-based), a PBM file of the image's size, or border}

test image-marker-file-1 {a marker file of the image's size marks every set pixel} -body {
    set file [::tewa::image::write [file join $imageScratch mark.pbm] {width 3 height 2 rows {{1 0 1} {0 0 1}}}]
    set result [::tewa::image::markers $file $imageSmall]
    list [dict get $result kind] [dict get $result m rows] [dict get $result u rows]
} -result {reconstruction {{1 0 1} {0 0 1}} {{1 0 0} {0 1 1}}}

test image-marker-file-2 {a marker file one column wider is refused} -body {
    set file [::tewa::image::write [file join $imageScratch wider.pbm] [::tewa::image::blank 4 2]]
    catch {::tewa::image::markers $file $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {marker wider.pbm is 4 x 2, but the image is 3 x 2 (width x height)}

test image-marker-file-3 {a marker file one column narrower is refused} -body {
    set file [::tewa::image::write [file join $imageScratch narrower.pbm] [::tewa::image::blank 2 2]]
    catch {::tewa::image::markers $file $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {marker narrower.pbm is 2 x 2, but the image is 3 x 2 (width x height)}

test image-marker-file-4 {a marker file one row taller is refused} -body {
    set file [::tewa::image::write [file join $imageScratch taller.pbm] [::tewa::image::blank 3 3]]
    catch {::tewa::image::markers $file $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {marker taller.pbm is 3 x 3, but the image is 3 x 2 (width x height)}

test image-marker-file-5 {a marker file with width and height swapped is refused} -body {
    set file [::tewa::image::write [file join $imageScratch swapped.pbm] [::tewa::image::blank 2 3]]
    catch {::tewa::image::markers $file $imageSmall} message
    string map [list $imageScratch/ {}] $message
} -result {marker swapped.pbm is 2 x 3, but the image is 3 x 2 (width x height)}

test image-marker-border-1 {border marks every edge pixel and takes the background as u} -body {
    set image [dict create width 4 height 3 rows {{0 1 1 0} {1 0 0 1} {0 1 1 0}}]
    set result [::tewa::image::markers border $image]
    list [dict get $result kind] [dict get $result u rows] [dict get $result m rows]
} -result {holes {{1 0 0 1} {0 1 1 0} {1 0 0 1}} {{1 1 1 1} {1 0 0 1} {1 1 1 1}}}

test image-marker-border-2 {in a single row or column every pixel is on the border} -body {
    list [dict get [::tewa::image::markers border [::tewa::image::blank 3 1]] m rows] \
        [dict get [::tewa::image::markers border [::tewa::image::blank 1 3]] m rows] \
        [dict get [::tewa::image::markers border [::tewa::image::blank 1 1]] m rows]
} -result {{{1 1 1}} {1 1 1} 1}

test image-marker-bad-image {a marker of something that is not an image} -body {
    catch {::tewa::image::markers 0,0 {width 2 height 1 rows {{0 3}}}} message
    set message
} -result {image has pixel '3' in row 0, not 0 or 1}

cleanupTests
